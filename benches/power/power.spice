Bietap power: the core released from vmid in band 1, then locked, bypass and hold
.include header.spice
.include cells.spice
.include power.param

* core supply and reference, 50 ohm with 100 ps edges
vsupply vdd 0 {vdd}
vref ref_drive 0 pulse(0 {vdd} {period/4} 100p 100p {period/2-100p} {period})
rref ref_drive ref 50

* Logic pins, each from a kit buf_2 on a supply of its own, at the levels and
* in the order that the logic gives them
vlogic vlogic 0 {vdd}
vband0 band0_in 0 {vdd*band0_level}
vband1 band1_in 0 {vdd*band1_level}
vpreset preset_in 0 pwl(0 {vdd} {release-50p} {vdd} {release+50p} 0)
vpd_en pd_en_in 0 pwl(0 0 {release-50p} 0 {release+50p} {vdd})
vhold hold_in 0 pwl(0 0 {hold_on-50p} 0 {hold_on+50p} {vdd})
vinner inner_in 0 pwl(0 {vdd} {locked_on-50p} {vdd} {locked_on+50p} 0)
ven_tap en_tap_in 0 pwl(0 0 {locked_on-50p} 0 {locked_on+50p} {vdd} {bypass_on-50p} {vdd} {bypass_on+50p} 0
+ {tap_again-50p} 0 {tap_again+50p} {vdd})
ven_ref en_ref_in 0 pwl(0 0 {ref_on-50p} 0 {ref_on+50p} {vdd} {hold_on-50p} {vdd} {hold_on+50p} 0)
xdrive_band0 band0_in 0 0 vlogic vlogic band0 sky130_fd_sc_hd__buf_2
xdrive_band1 band1_in 0 0 vlogic vlogic band1 sky130_fd_sc_hd__buf_2
xdrive_preset preset_in 0 0 vlogic vlogic preset sky130_fd_sc_hd__buf_2
xdrive_pd_en pd_en_in 0 0 vlogic vlogic pd_en sky130_fd_sc_hd__buf_2
xdrive_hold hold_in 0 0 vlogic vlogic hold sky130_fd_sc_hd__buf_2
xdrive_inner inner_in 0 0 vlogic vlogic inner sky130_fd_sc_hd__buf_2
xdrive_en_tap en_tap_in 0 0 vlogic vlogic en_tap sky130_fd_sc_hd__buf_2
xdrive_en_ref en_ref_in 0 0 vlogic vlogic en_ref sky130_fd_sc_hd__buf_2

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

* vctrl starts where the preset holds it, on the bias ladder's vmid tap
.ic v(xcore.vctrl)={vmid}

* T/100 and no device bypass, as in the lock bench
.option method=trap klu
.tran {period/100} {stop} 0 {period/100}
.save v(xcore.c0) v(xcore.c8) v(q1) v(q2) v(q3) v(q5) v(q6) v(xcore.vctrl) v(en_tap) v(en_ref) v(hold)
+ i(vsupply)

.meas tran supply_locked avg i(vsupply) from={locked_from} to={locked_to}
.meas tran supply_bypass avg i(vsupply) from={bypass_from} to={bypass_to}
.meas tran supply_hold avg i(vsupply) from={hold_from} to={hold_to}

.control
set wr_singlescale
set wr_vecnames
option numdgt=16
run
wrdata power.data v(xcore.c0) v(xcore.c8) v(q1) v(q2) v(q3) v(q5) v(q6) v(xcore.vctrl) v(en_tap) v(en_ref) v(hold)
.endc
.end
