*------------------------------------------------------------------------------
* buffer.spice  top of the bulk-driven rail-to-rail buffer
*------------------------------------------------------------------------------

.subckt buffer vdda vssa inp inn out iref en init
xcore vdda vdda vdda vdda vdda vssa inp inn out iref en init buffer_core
.ends buffer

* Each block has its own supply pin here, so that a bench can measure it apart.
.subckt buffer_core vdda_bias vdda_input vdda_load vdda_output vdda_shift vssa
+ inp inn out iref en init

* level shifters
xshift_en   vdda_shift vssa en   en_a   en_ab   level_down
xshift_init vdda_shift vssa init init_a init_ab level_down

* bias, input stage, summing load, output stage
xbias   vdda_bias vssa iref en en_a en_ab init init_a vbp vbg vbnc vbpc vqp vqn vqr init_ab vqg bias_mirror
xinput  vdda_input vssa inp inn vbp vbg sp sn bd_input
xload   vdda_load vssa sp sn vbnc vbpc x en init fc_load
xoutput vdda_output vssa x out vqp vqn vqr en en_ab init init_ab vqg classab_out

* Well junctions of the six input devices of bd_input and of the pseudo-resistor of
* classab_out, placed here because the sign-off reads no ddnwpsub inside a listed cell.
xwell1   inp  vssa ddnwpsub w=5.3u l=32.5u $ two half-unit wells of 11.3u x 7.6u, same area and edge
xwell3   inp  vssa ddnwpsub w=13u l=25u $ two fingers
xwell5   inp  vssa ddnwpsub w=13u l=25u $ two fingers
xwell2   inn  vssa ddnwpsub w=5.3u l=32.5u $ two half-unit wells
xwell4   inn  vssa ddnwpsub w=13u l=25u $ two fingers
xwell6   inn  vssa ddnwpsub w=13u l=25u $ two fingers
xwellr   vqp  vssa ddnwpsub w=2u  l=2u  $ well of the pseudo-resistor

* wiring between blocks, estimated
xcw_vbp  vbp   vssa cparasitic c=8f
xcw_vbg  vbg   vssa cparasitic c=8f
xcw_vbnc vbnc  vssa cparasitic c=8f
xcw_vbpc vbpc  vssa cparasitic c=8f
xcw_vqp  vqp   vssa cparasitic c=8f
xcw_vqn  vqn   vssa cparasitic c=8f
xcw_vqr  vqr   vssa cparasitic c=8f
xcw_vqg  vqg   vssa cparasitic c=8f
xcw_sp   sp    vssa cparasitic c=4f
xcw_sn   sn    vssa cparasitic c=4f
xcw_x    x     vssa cparasitic c=6f
.ends buffer_core
