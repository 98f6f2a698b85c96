Bietap tap spacing: bietap_core open loop, pump frozen, band, preset and vctrl set by the bench
.include header.spice
.include cells.spice
.include spacing.param

* supply and reference, 50 ohm with 50 ps edges
vsupply vdd 0 {vdd}
vref ref_drive 0 pulse(0 {vdd} {ref_delay} 50p 50p {period/2-50p} {period})
rref ref_drive ref 50

* Logic pins as the logic holds them in lock with hold set, 1 kohm. The bench
* alters the band and preset levels between runs of one ngspice session.
vband0 band0_drive 0 {vdd*band0_level}
vband1 band1_drive 0 {vdd*band1_level}
vpreset preset_drive 0 {vdd*preset_level}
vpd_en pd_en_drive 0 0
vhold hold_drive 0 {vdd}
vinner inner_drive 0 0
ven_tap en_tap_drive 0 {vdd}
ven_ref en_ref_drive 0 0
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

* output pins
cload1 out1 0 100f
cload2 out2 0 100f
cload3 out3 0 100f
cload4 out4 0 100f
cload5 out5 0 100f
cload6 out6 0 100f
cload7 out7 0 100f
cload8 out8 0 100f

* The operating point needs gmin stepping here, so the direct Newton attempt
* is skipped; it gave the same solution in 2 s less. Where every gmin step
* fails (ff_cold) the source stepping that follows dropped the .ic and put
* vctrl 0.5 V low, so vctrl is also held through 100 ohm by a switch that
* opens 2 ps into the run.
.nodeset v(xcore.vctrl)={vctrl_start}
.ic v(xcore.vctrl)={vctrl_start}
vctrl_source vctrl_hold 0 {vctrl_start}
vctrl_gate hold_gate 0 pwl(0 1 1p 1 2p 0)
sctrl_hold vctrl_hold xcore.vctrl hold_gate 0 vctrl_switch
.model vctrl_switch sw vt=0.5 vh=0.1 ron=100 roff=1e15
.option method=trap klu noopiter
.end
