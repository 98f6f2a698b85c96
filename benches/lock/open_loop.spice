Bietap open loop: the line at a preset vctrl, pump frozen and PFD off
.include header.spice
.include cells.spice
.include open_loop.param

* supply and reference, 50 ohm with 50 ps edges
vsupply vdd 0 {vdd}
vref ref_drive 0 pulse(0 {vdd} {period/4} 50p 50p {period/2-50p} {period})
rref ref_drive ref 50

* logic pins as the logic holds them, 1 kohm with 100 ps edges
vband0 band0_drive 0 {vdd*band0_level}
vband1 band1_drive 0 {vdd*band1_level}
rband0 band0_drive band0 1k
rband1 band1_drive band1 1k
vpreset preset_drive 0 0
vpd_en pd_en_drive 0 0
vhold hold_drive 0 {vdd}
vinner inner_drive 0 {vdd}
ven_tap en_tap_drive 0 {vdd}
ven_ref en_ref_drive 0 0
rpreset preset_drive preset 1k
rpd_en pd_en_drive pd_en 1k
rhold hold_drive hold 1k
rinner inner_drive inner 1k
ren_tap en_tap_drive en_tap 1k
ren_ref en_ref_drive en_ref 1k

xcore ref band0 band1 preset pd_en hold inner en_tap en_ref out1 out2 out3 out4 out5 out6 out7 out8
+ clk_div8 los q1 q2 q3 q5 q6 vc_low vc_high vdd 0 bietap_core

* output pins
cload1 out1 0 100f
cload2 out2 0 100f
cload3 out3 0 100f
cload4 out4 0 100f
cload5 out5 0 100f
cload6 out6 0 100f
cload7 out7 0 100f
cload8 out8 0 100f

.ic v(xcore.vctrl)={vctrl_start}
.option method=trap klu
.tran {period/50} {stop} 0 {period/50}
.save v(xcore.c0) v(xcore.c1) v(xcore.c2) v(xcore.c3) v(xcore.c4) v(xcore.c5) v(xcore.c6) v(xcore.c7) v(xcore.c8)

.control
set wr_singlescale
set wr_vecnames
option numdgt=16
run
wrdata open_loop.data v(xcore.c0) v(xcore.c1) v(xcore.c2) v(xcore.c3) v(xcore.c4) v(xcore.c5) v(xcore.c6) v(xcore.c7) v(xcore.c8)
.endc
.end
