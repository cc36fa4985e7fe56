*------------------------------------------------------------------------------
* harness.spice  bench surroundings of the buffer
*------------------------------------------------------------------------------

* Reference current: an NMOS cascode mirror of the bench draws iref out of the pin
* The pin stands 0.2 V above vssa at ss_cold and 0.44 V at ff_hot. Both mirror
* stacks sit at the same drain level, about 0.1 V, under equal cascodes, so the pin
* draws the corner's iref within 0.4 % from 0.24 V to 0.64 V at every corner (a
* plain mirror of 1u/10u stacks drew 6 % too much at ff_hot). The stacks are
* 0.6u/80u, so that their VGS keeps the input cascode saturated at ff_hot, where a
* 1u/40u stack sat at 0.12 V. The cascode gate takes four times iref, so that it
* settles with the mirror gate where an operating point is found by a transient.
.subckt iref_sink iref vssa vddd
iref_in   vddd ref  {iref}
iref_cas  vddd vcas {4*iref}

* input side
xcas_in1  ref   vcas cin1  vssa sg13_lv_nmos w=2u   l=10u ng=1
xcas_in2  cin1  vcas cin2  vssa sg13_lv_nmos w=2u   l=10u ng=1
xcas_in3  cin2  vcas cin3  vssa sg13_lv_nmos w=2u   l=10u ng=1
xcas_in4  cin3  vcas din   vssa sg13_lv_nmos w=2u   l=10u ng=1
xdiode1   din   ref  ref1  vssa sg13_lv_nmos w=0.6u l=10u ng=1
xdiode2   ref1  ref  ref2  vssa sg13_lv_nmos w=0.6u l=10u ng=1
xdiode3   ref2  ref  ref3  vssa sg13_lv_nmos w=0.6u l=10u ng=1
xdiode4   ref3  ref  ref4  vssa sg13_lv_nmos w=0.6u l=10u ng=1
xdiode5   ref4  ref  ref5  vssa sg13_lv_nmos w=0.6u l=10u ng=1
xdiode6   ref5  ref  ref6  vssa sg13_lv_nmos w=0.6u l=10u ng=1
xdiode7   ref6  ref  ref7  vssa sg13_lv_nmos w=0.6u l=10u ng=1
xdiode8   ref7  ref  vssa  vssa sg13_lv_nmos w=0.6u l=10u ng=1

* output side
vmeter    iref  pin  0
xcas_out1 pin   vcas cout1 vssa sg13_lv_nmos w=2u   l=10u ng=1
xcas_out2 cout1 vcas cout2 vssa sg13_lv_nmos w=2u   l=10u ng=1
xcas_out3 cout2 vcas cout3 vssa sg13_lv_nmos w=2u   l=10u ng=1
xcas_out4 cout3 vcas dout  vssa sg13_lv_nmos w=2u   l=10u ng=1
xsink1    dout  ref  sink1 vssa sg13_lv_nmos w=0.6u l=10u ng=1
xsink2    sink1 ref  sink2 vssa sg13_lv_nmos w=0.6u l=10u ng=1
xsink3    sink2 ref  sink3 vssa sg13_lv_nmos w=0.6u l=10u ng=1
xsink4    sink3 ref  sink4 vssa sg13_lv_nmos w=0.6u l=10u ng=1
xsink5    sink4 ref  sink5 vssa sg13_lv_nmos w=0.6u l=10u ng=1
xsink6    sink5 ref  sink6 vssa sg13_lv_nmos w=0.6u l=10u ng=1
xsink7    sink6 ref  sink7 vssa sg13_lv_nmos w=0.6u l=10u ng=1
xsink8    sink7 ref  vssa  vssa sg13_lv_nmos w=0.6u l=10u ng=1

* cascode gate, at 13 times the cascodes' current density
xbias1    vcas  vcas bias1 vssa sg13_lv_nmos w=0.6u l=10u ng=1
xbias2    bias1 vcas bias2 vssa sg13_lv_nmos w=0.6u l=10u ng=1
xbias3    bias2 vcas bias3 vssa sg13_lv_nmos w=0.6u l=10u ng=1
xbias4    bias3 vcas vssa  vssa sg13_lv_nmos w=0.6u l=10u ng=1
.ends iref_sink

* 1.2 V drive of en and init through kit inverters, for benches without the sequencer
* Each drive carries 20 fF of wire into the macro.
.subckt static_drive en init vddd vssa
ven_b en_b vssa 0
vinit_b init_b vssa {vddd}
xen en en_b vddd vssa sg13g2_inv_1
xinit init init_b vddd vssa sg13g2_inv_1
cwire_en en vssa 20f
cwire_init init vssa 20f
.ends static_drive

* Sequencer in Icarus through d_cosim, clocked by the 32.768 kHz bench clock
* The clock stops at t_clock_stop: each edge costs many time steps, and the logic is idle once ready is up.
.subckt sequencer_drive en_req eeg_req en init eeg eeg_b ready vddd vssa
vclock clock_raw vssa pulse(0 {vddd} {t_clock/2} 200n 200n {t_clock/2-200n} {t_clock})
vclock_gate clock_gate vssa pwl(0 1 {t_clock_stop} 1 {t_clock_stop+1u} 0)
bclock clock_src vssa v = v(clock_raw) * v(clock_gate)
rclock clock_src clock 10k
cclock clock vssa 20f
vreset reset_src vssa pwl(0 0 2u 0 2.2u {vddd})
rreset reset_src reset_n 10k
rrequest en_req request 10k
rrequest_eeg eeg_req request_eeg 10k
aclock [clock] [clock_d] clock_bridge
.model clock_bridge adc_bridge in_low={vddd/2} in_high={vddd/2}
ainputs [reset_n request request_eeg] [reset_d request_d request_eeg_d] input_bridge
.model input_bridge adc_bridge in_low={0.3*vddd} in_high={0.7*vddd}
asequencer [clock_d reset_d request_d request_eeg_d] [~en_bd ~init_bd ready_d ~eeg_bd ~eeg_b_bd] wake_seq_vvp
.model wake_seq_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/wake_seq.vvp"]
aoutputs [en_bd init_bd ready_d eeg_bd eeg_b_bd] [en_b init_b ready eeg_inv eeg_b_inv] output_bridge
.model output_bridge dac_bridge out_low=0 out_high={vddd} t_rise=20n t_fall=20n
xen en en_b vddd vssa sg13g2_inv_1
xinit init init_b vddd vssa sg13g2_inv_1
xeeg eeg eeg_inv vddd vssa sg13g2_inv_1
xeeg_b eeg_b eeg_b_inv vddd vssa sg13g2_inv_1
cwire_en en vssa 20f
cwire_init init vssa 20f
cwire_eeg eeg vssa 20f
cwire_eeg_b eeg_b vssa 20f
.ends sequencer_drive

* Reference of the gain setting: the chip's vcm at 0.3 V through 10 kOhm
.subckt vcm_source vcm vssa
vvcm vcm_src vssa 0.3
rvcm vcm_src vcm 10k
.ends vcm_source

* Static gain setting through kit inverters on vddd: unity with eeg low, gain of 10 with it high
.subckt unity_setting eeg eeg_b vddd vssa
vset_b set_b vssa {vddd}
xeeg eeg set_b vddd vssa sg13g2_inv_1
xeeg_b eeg_b eeg vddd vssa sg13g2_inv_1
.ends unity_setting

.subckt eeg_setting eeg eeg_b vddd vssa
vset_b set_b vssa 0
xeeg eeg set_b vddd vssa sg13g2_inv_1
xeeg_b eeg_b eeg vddd vssa sg13g2_inv_1
.ends eeg_setting

* The buffer with its own reference sink, vcm source and the 5 pF load of the next stage
.subckt buffer_loaded vdda vssa inp out en init eeg eeg_b vddd
xref iref vssa vddd iref_sink
xvcm vcm vssa vcm_source
xbuffer vdda vssa inp out iref en init vcm eeg eeg_b buffer
cload out vssa {cload}

* Well junctions that the extraction of the macro does not carry: the n-wells of the six
* input devices of bd_input on inp and on the network's fb, and the well of the
* pseudo-resistor of classab_out on vqp, reached inside the macro by its net's name. They
* stand here because the sign-off reads no ddnwpsub inside a listed cell.
xwell1 inp  vssa ddnwpsub w=5.3u l=32.5u $ two half-unit wells of 11.3u x 7.6u, same area and edge
xwell3 inp  vssa ddnwpsub w=13u l=25u $ two fingers
xwell5 inp  vssa ddnwpsub w=13u l=25u $ two fingers
xwell2 xbuffer.fb vssa ddnwpsub w=5.3u l=32.5u $ two half-unit wells
xwell4 xbuffer.fb vssa ddnwpsub w=13u l=25u $ two fingers
xwell6 xbuffer.fb vssa ddnwpsub w=13u l=25u $ two fingers
xwellr xbuffer.xcore.vqp vssa ddnwpsub w=2u l=2u $ well of the pseudo-resistor
.ends buffer_loaded

* The buffer as above with its loop opened between fb and the amplifier's inn, for the
* loop benches. buffer_split repeats the wrapper of spice/buffer.spice with inn apart.
.subckt buffer_split vdda vssa inp inn fb out iref en init vcm eeg eeg_b
xcore  vdda vssa inp inn out iref en init buffer_core
xgain  vdda vssa out fb vcm eeg eeg_b gain_net
cwfb   fb   vssa 10f
cwout  out  vssa 10f
.ends buffer_split

.subckt buffer_opened vdda vssa inp inn fb out en init eeg eeg_b vddd
xref iref vssa vddd iref_sink
xvcm vcm vssa vcm_source
xbuffer vdda vssa inp inn fb out iref en init vcm eeg eeg_b buffer_split
cload out vssa {cload}
xwell1 inp  vssa ddnwpsub w=5.3u l=32.5u $ as in buffer_loaded
xwell3 inp  vssa ddnwpsub w=13u l=25u
xwell5 inp  vssa ddnwpsub w=13u l=25u
xwell2 inn  vssa ddnwpsub w=5.3u l=32.5u
xwell4 inn  vssa ddnwpsub w=13u l=25u
xwell6 inn  vssa ddnwpsub w=13u l=25u
xwellr xbuffer.xcore.vqp vssa ddnwpsub w=2u l=2u
.ends buffer_opened

* The amplifier on the Verilog-A model as a follower's core, whose fit holds the input
* wells' capacitance
.subckt model_loaded vdda vssa inp inn out en init vddd
xref iref vssa vddd iref_sink
xbuffer vdda vssa inp inn out iref en init buffer_core
cload out vssa {cload}
.ends model_loaded

* Power-down until t_on, then en high and init high for t_init, as a wake-up does. The run
* starts from the operating point of power-down, which is well defined. The inverter inputs
* get 20 ns edges, as from the sequencer's bridge: with 200 ns edges the time step stalled
* at the edge in about half of the mismatch samples.
.subckt reset_drive en init vddd vssa
ven_b en_b vssa pwl(0 {vddd} {t_on} {vddd} {t_on+20n} 0)
vinit_b init_b vssa pwl(0 {vddd} {t_on} {vddd} {t_on+20n} 0 {t_on+t_init} 0 {t_on+t_init+20n} {vddd})
xen en en_b vddd vssa sg13g2_inv_1
xinit init init_b vddd vssa sg13g2_inv_1
cwire_en en vssa 20f
cwire_init init vssa 20f
.ends reset_drive

* Operating levels of en and init for DC, ac and noise analyses, and a wake-up from
* power-down at t_on in a transient, as the sequencer gives it
.subckt wake_drive en init vddd vssa
ven_b en_b vssa dc 0 pwl(0 {vddd} {t_on} {vddd} {t_on+20n} 0)
vinit_b init_b vssa dc {vddd} pwl(0 {vddd} {t_on} {vddd} {t_on+20n} 0 {t_on+t_init} 0 {t_on+t_init+20n} {vddd})
xen en en_b vddd vssa sg13g2_inv_1
xinit init init_b vddd vssa sg13g2_inv_1
cwire_en en vssa 20f
cwire_init init vssa 20f
.ends wake_drive
