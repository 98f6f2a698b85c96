Bietap agreement bench: bietap_core near lock, then a T/8 step of reference phase
.include header.spice
.include cells.spice
.include core_stimulus.spice

vsupply vdd 0 {vdd}
rref ref_drive ref 50
rband0 band0_drive band0 1k
rband1 band1_drive band1 1k
rpreset preset_drive preset 1k
rpd_en pd_en_drive pd_en 1k
rhold hold_drive hold 1k
rinner inner_drive inner 1k
ren_tap en_tap_drive en_tap 1k
ren_ref en_ref_drive en_ref 1k

xcore ref band0 band1 preset pd_en hold inner en_tap en_ref out1 out2 out3 out4 out5 out6 out7 out8
+ clk_div8 los q1 q2 q3 q5 q6 vc_low vc_high vdd 0 bietap_core
cload1 out1 0 100f
cload2 out2 0 100f
cload3 out3 0 100f
cload4 out4 0 100f
cload5 out5 0 100f
cload6 out6 0 100f
cload7 out7 0 100f
cload8 out8 0 100f

.option method=trap klu
.save v(xcore.c0) v(xcore.c8) v(xcore.vctrl) v(los)
.control
set wr_singlescale
set wr_vecnames
option numdgt=10
run
wrdata core.data v(xcore.c0) v(xcore.c8) v(xcore.vctrl) v(los)
.endc
.end
