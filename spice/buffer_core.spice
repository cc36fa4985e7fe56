*------------------------------------------------------------------------------
* buffer_core.spice  the amplifier of the buffer, as the macro is drawn
*------------------------------------------------------------------------------
* The schematic that the drawn macro (layout/buffer_core.py) is compared with: the five cells
* and nothing that the layout cannot have. The instance names are the layout's, so that a
* net inside a cell is probed by the same name in both. The well junctions that the
* extraction does not carry are in the benches' surroundings (benches/include/harness.spice).

.subckt buffer_core vdda vssa inp inn out iref en init

* level shifters
xshift_en   vdda vssa en   en_a   en_ab   level_down
xshift_init vdda vssa init init_a init_ab level_down

* bias, input stage, summing load, output stage
xbias   vdda vssa iref en en_a en_ab init init_a vbp vbg vbnc vbpc vqp vqn vqr init_ab vqg bias_mirror
xinput  vdda vssa inp inn vbp vbg sp sn bd_input
xload   vdda vssa sp sn vbnc vbpc x en init fc_load
xoutput vdda vssa x out vqp vqn vqr en en_ab init init_ab vqg classab_out

.ends buffer_core
