*------------------------------------------------------------------------------
* buffer.spice  the buffer with its gain network
*------------------------------------------------------------------------------
* The drawn amplifier buffer_core and the gain network gain_net, which is not drawn yet.
* Its wires to the amplifier are estimated: about 100 um of Metal3 and Metal4 each at
* about 0.1 fF/um, as in the macro's own channels.

.subckt buffer vdda vssa inp out iref en init vcm eeg eeg_b

* amplifier, its inverting input on the network's fb
xcore  vdda vssa inp fb out iref en init buffer_core

* gain of 1 or 10 about vcm
xgain  vdda vssa out fb vcm eeg eeg_b gain_net

* wires to the network
cwfb   fb   vssa 10f
cwout  out  vssa 10f

.ends buffer
