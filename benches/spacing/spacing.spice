Bietap tap spacing: bietap_core open loop, pump frozen, band and vctrl from the parameter file
.include header.spice
.include cells.spice
.include spacing.param

* supply and reference, 50 ohm with 50 ps edges
vsupply vdd 0 {vdd}
vref ref_drive 0 pulse(0 {vdd} {period/4} 50p 50p {period/2-50p} {period})
rref ref_drive ref 50

* Band pins step through four segments of the run. A run in one band gives
* every segment the same level, so all runs of a sample share this deck.
vband0 band0_drive 0 pwl(0 {vdd*band0_a} {segment-50p} {vdd*band0_a} {segment+50p} {vdd*band0_b}
+ {2*segment-50p} {vdd*band0_b} {2*segment+50p} {vdd*band0_c} {3*segment-50p} {vdd*band0_c}
+ {3*segment+50p} {vdd*band0_d})
vband1 band1_drive 0 pwl(0 {vdd*band1_a} {segment-50p} {vdd*band1_a} {segment+50p} {vdd*band1_b}
+ {2*segment-50p} {vdd*band1_b} {2*segment+50p} {vdd*band1_c} {3*segment-50p} {vdd*band1_c}
+ {3*segment+50p} {vdd*band1_d})
rband0 band0_drive band0 1k
rband1 band1_drive band1 1k

* logic pins as the logic holds them in lock with hold set, 1 kohm
vpreset preset_drive 0 {vdd*preset_level}
vpd_en pd_en_drive 0 0
vhold hold_drive 0 {vdd}
vinner inner_drive 0 0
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
.tran {step} {stop} 0 {step}

.control
set wr_singlescale
set wr_vecnames
option numdgt=16
run
wrdata spacing.data v(xcore.c0) v(xcore.c1) v(xcore.c2) v(xcore.c3) v(xcore.c4) v(xcore.c5) v(xcore.c6) v(xcore.c7) v(xcore.c8) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7) v(out8) v(xcore.vctrl) v(xcore.t0p) v(xcore.t0n) v(xcore.t1p) v(xcore.t1n) v(xcore.t2p) v(xcore.t2n) v(xcore.t3p) v(xcore.t3n) v(xcore.t4p) v(xcore.t4n) v(xcore.t5p) v(xcore.t5n) v(xcore.t6p) v(xcore.t6n) v(xcore.t7p) v(xcore.t7n) v(xcore.t8p) v(xcore.t8n)
.endc
.end
