* Charge pump testbench: currents over the vctrl window with ibias from the bias generator, freeze, dump tracking and drift
.include corner.spice
.include cells.spice

.param period={1e-6/fref_mhz}
.param edge=2n

Vdd vdd 0 {vdd}
Vss vss 0 0

* A bias generator of the core's for each pump. The outputs the pump does
* not use end in 10 uA diodes.
.subckt pump_bias ibias vout_low vin_low vmid vin_high vout_high vdd vss
XBIAS ibias amp timer monitor vout_low vin_low vmid vin_high vout_high vdd vss bias_generator
XNA amp amp vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNT timer timer vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNM monitor monitor vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends

* Pump under static drive, logic pins through 1 kOhm. The control block sets
* UP, DN and freeze for each sweep.
Vup up_src 0 0
Vupb upb_src 0 {vdd}
Vdn dn_src 0 0
Vdnb dnb_src 0 {vdd}
Vfreeze freeze_src 0 0
Rup up_src up_pin 1k
Rupb upb_src upb_pin 1k
Rdn dn_src dn_pin 1k
Rdnb dnb_src dnb_pin 1k
Rfreeze freeze_src freeze_pin 1k

* vctrl forced across the window, current read through a 0 V source
Vsweep vc 0 {0.8*vdd/1.8}
Vmeter vc vctrl_dut 0
XB ibias_source lo vinl vmid vinh hi vdd vss pump_bias
Vbias_meter ibias_source ibias 0
XDUT up_pin upb_pin dn_pin dnb_pin freeze_pin ibias vctrl_dut vdd vss charge_pump

* clock drivers, the strength of a tap receiver output
.subckt clock_driver in out vdd vss
XMN1 mid in vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN2 out mid vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
C1 mid vss 2f
C2 out vss 10f
.ends

.subckt clock_source out vdd vss delay=0
Vclk raw vss pulse({vdd} 0 {delay} 50p 50p {period/2-50p} {period})
R1 raw in 50
XDRV in mid vdd vss clock_driver
XDRV2 mid out vdd vss clock_driver
.ends

* Equal UP and DN pulses from the PFD at zero lead, onto filters preset to
* vin_low, vmid and vin_high. These loops sit on their own supply, which the
* DC sweeps hold at 0 V, because their flip-flops and bias loops would
* otherwise join the gmin stepping of every sweep point, which kept one
* corner running for tens of minutes.
Vloop vdd_loop 0 0
Xref ref vdd_loop vss clock_source delay={edge}
Xfb fb vdd_loop vss clock_source delay={edge}
Xret retime vdd_loop vss clock_source delay={edge+5*period/8}
Ven en_src 0 pwl(0 0 0.2n 0 0.3n {vdd})
Ren en_src en 1k
Vpreset preset_src 0 pwl(0 {vdd} 4n {vdd} 4.1n 0)
Rpreset preset_src preset 1k
XBLOOP ibias_loop lo_loop vinl_loop vmid_loop vinh_loop hi_loop vdd_loop vss pump_bias
XBLOW ibias_loop_low lo_low vinl_low vmid_low vinh_low hi_low vdd_loop vss pump_bias
XBHIGH ibias_loop_high lo_high vinl_high vmid_high vinh_high hi_high vdd_loop vss pump_bias
XPFD ref fb retime en up upb dn dnb vdd_loop vss pfd
XLOOP up upb dn dnb vss ibias_loop vctrl vdd_loop vss charge_pump
XFILTER vctrl vmid_loop preset vdd_loop vss loop_filter
XPFD_LOW ref fb retime en up_low upb_low dn_low dnb_low vdd_loop vss pfd
XLOOP_LOW up_low upb_low dn_low dnb_low vss ibias_loop_low vctrl_low vdd_loop vss charge_pump
XFILTER_LOW vctrl_low vinl_low preset vdd_loop vss loop_filter
XPFD_HIGH ref fb retime en up_high upb_high dn_high dnb_high vdd_loop vss pfd
XLOOP_HIGH up_high upb_high dn_high dnb_high vss ibias_loop_high vctrl_high vdd_loop vss charge_pump
XFILTER_HIGH vctrl_high vinh_high preset vdd_loop vss loop_filter

* sweep from vout_low to vout_high in steps of vdd/144, so the ladder taps fall on points 0, 8, 28, 48 and 56
.csparam sweep_start={9*vdd/36}
.csparam sweep_stop={23*vdd/36+vdd/288}
.csparam sweep_step={vdd/144}
.csparam supply={vdd}
.option method=trap klu

.control
save all @m.xdut.xmp5.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xmp5.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xdut.xmp3.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xmp3.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xdut.xmn7.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xmn7.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xmn5.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xmn5.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xb.xbias.xmocpa.msky130_fd_pr__pfet_01v8[vds] @m.xb.xbias.xmocpa.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xdut.xmn2.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xmn2.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xmp2.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xmp2.msky130_fd_pr__pfet_01v8[vdsat]

* UP alone (plot dc1)
alter vup = supply
alter vupb = 0
dc Vsweep $&sweep_start $&sweep_stop $&sweep_step
let iup = -i(vmeter)*1e6
let bias_current = i(vbias_meter)*1e6
let bias_pin = v(ibias)
let source_unit = abs(@m.xdut.xmp5.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xmp5.msky130_fd_pr__pfet_01v8[vdsat])
let source_cascode = abs(@m.xdut.xmp3.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xmp3.msky130_fd_pr__pfet_01v8[vdsat])
let bias_output = abs(@m.xb.xbias.xmocpa.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xb.xbias.xmocpa.msky130_fd_pr__pfet_01v8[vdsat])
let reference_sink = abs(@m.xdut.xmn2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xmn2.msky130_fd_pr__nfet_01v8[vdsat])
let reference_source = abs(@m.xdut.xmp2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xmp2.msky130_fd_pr__pfet_01v8[vdsat])

* DN alone (dc2)
alter vup = 0
alter vupb = supply
alter vdn = supply
alter vdnb = 0
dc Vsweep $&sweep_start $&sweep_stop $&sweep_step
let idn = i(vmeter)*1e6
let sink_unit = abs(@m.xdut.xmn7.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xmn7.msky130_fd_pr__nfet_01v8[vdsat])
let sink_cascode = abs(@m.xdut.xmn5.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xmn5.msky130_fd_pr__nfet_01v8[vdsat])

* idle, the dump node following vctrl (dc3)
alter vdn = 0
alter vdnb = supply
dc Vsweep $&sweep_start $&sweep_stop $&sweep_step
let dump_error = abs(v(xdut.dump)-v(vc))*1e3

* frozen with UP asserted (dc4), then with DN asserted (dc5)
alter vfreeze = supply
alter vup = supply
alter vupb = 0
dc Vsweep $&sweep_start $&sweep_stop $&sweep_step
let freeze_up = abs(i(vmeter))*1e9
alter vup = 0
alter vupb = supply
alter vdn = supply
alter vdnb = 0
dc Vsweep $&sweep_start $&sweep_stop $&sweep_step
let freeze_dn = abs(i(vmeter))*1e9

* figures over the window
let iup = dc1.iup
let idn = dc2.idn
let vc = dc1.v(vc)
let mismatch = 200*(iup-idn)/(iup+idn)
let inner = (vc ge 11*supply/36-1m) and (vc le 21*supply/36+1m)
let dump_error = dc3.dump_error
let points = length(iup)
let vctrl_vout_low_mv = vc[0]*1e3
let up_ua_vout_low = iup[0]
let dn_ua_vout_low = idn[0]
let mismatch_pct_vout_low = mismatch[0]
let vctrl_vin_low_mv = vc[8]*1e3
let up_ua_vin_low = iup[8]
let dn_ua_vin_low = idn[8]
let mismatch_pct_vin_low = mismatch[8]
let vctrl_vmid_mv = vc[28]*1e3
let up_ua_vmid = iup[28]
let dn_ua_vmid = idn[28]
let mismatch_pct_vmid = mismatch[28]
let vctrl_vin_high_mv = vc[48]*1e3
let up_ua_vin_high = iup[48]
let dn_ua_vin_high = idn[48]
let mismatch_pct_vin_high = mismatch[48]
let vctrl_vout_high_mv = vc[56]*1e3
let up_ua_vout_high = iup[56]
let dn_ua_vout_high = idn[56]
let mismatch_pct_vout_high = mismatch[56]
let mismatch_inner_max_pct = vecmax(abs(mismatch)*inner)
let mismatch_outer_max_pct = vecmax(abs(mismatch))
let dump_error_inner_max_mv = vecmax(dump_error*inner)
let dump_error_outer_max_mv = vecmax(dump_error)
let freeze_up_na = vecmax(dc4.freeze_up)
let freeze_dn_na = vecmax(dc5.freeze_dn)
let ibias_ua = dc1.bias_current[28]
let ibias_spread_ua = vecmax(dc1.bias_current) - vecmin(dc1.bias_current)
let ibias_pin_mv = dc1.bias_pin[28]*1e3
let source_unit_margin_mv = vecmin(dc1.source_unit)*1e3
let source_cascode_margin_mv = vecmin(dc1.source_cascode)*1e3
let sink_unit_margin_mv = vecmin(dc2.sink_unit)*1e3
let sink_cascode_margin_mv = vecmin(dc2.sink_cascode)*1e3
let bias_output_margin_mv = vecmin(dc1.bias_output)*1e3
let reference_sink_margin_mv = vecmin(dc1.reference_sink)*1e3
let reference_source_margin_mv = vecmin(dc1.reference_source)*1e3
foreach name points vctrl_vout_low_mv up_ua_vout_low dn_ua_vout_low mismatch_pct_vout_low vctrl_vin_low_mv up_ua_vin_low dn_ua_vin_low mismatch_pct_vin_low vctrl_vmid_mv up_ua_vmid dn_ua_vmid mismatch_pct_vmid vctrl_vin_high_mv up_ua_vin_high dn_ua_vin_high mismatch_pct_vin_high vctrl_vout_high_mv up_ua_vout_high dn_ua_vout_high mismatch_pct_vout_high mismatch_inner_max_pct mismatch_outer_max_pct dump_error_inner_max_mv dump_error_outer_max_mv freeze_up_na freeze_dn_na ibias_ua ibias_spread_ua ibias_pin_mv source_unit_margin_mv source_cascode_margin_mv sink_unit_margin_mv sink_cascode_margin_mv bias_output_margin_mv reference_sink_margin_mv reference_source_margin_mv
  print $name
end

* drift over 16 cycles of overlap-only pulses, sampled between pulses
alter vloop = supply
tran 2p 48n
meas tran v_first find v(vctrl) at=7.6n
meas tran v_last find v(vctrl) at=47.6n
meas tran v_first_low find v(vctrl_low) at=7.6n
meas tran v_last_low find v(vctrl_low) at=47.6n
meas tran v_first_high find v(vctrl_high) at=7.6n
meas tran v_last_high find v(vctrl_high) at=47.6n
meas tran dump_low min v(xloop.dump) from=7.6n to=47.6n
meas tran dump_high max v(xloop.dump) from=7.6n to=47.6n
let drift_mv_per_cycle_vmid = (v_last-v_first)*1e3/16
let drift_mv_per_cycle_vin_low = (v_last_low-v_first_low)*1e3/16
let drift_mv_per_cycle_vin_high = (v_last_high-v_first_high)*1e3/16

* UP excess in ps at the filter's 0.34 pF and 20 uA
let offset_ps_vmid = drift_mv_per_cycle_vmid*1e-3*0.34e-12/20e-6*1e12
let offset_ps_vin_low = drift_mv_per_cycle_vin_low*1e-3*0.34e-12/20e-6*1e12
let offset_ps_vin_high = drift_mv_per_cycle_vin_high*1e-3*0.34e-12/20e-6*1e12
let dump_swing_mv = (dump_high-dump_low)*1e3
foreach name drift_mv_per_cycle_vin_low drift_mv_per_cycle_vmid drift_mv_per_cycle_vin_high offset_ps_vin_low offset_ps_vmid offset_ps_vin_high dump_swing_mv
  print $name
end
.endc
.end
