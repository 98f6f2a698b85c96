* Charge pump testbench: currents over vctrl, freeze, dump tracking and drift onto the filter
.include corner.spice
.include cells.spice

.param period={1e-6/fref_mhz}
.param edge=2n
.param vmid_v={0.8*vdd/1.8}

Vdd vdd 0 {vdd}
Vss vss 0 0
Vhigh high 0 {vdd}
Vmid vmid 0 {vmid_v}

* static drives through 1 kOhm
Rhi logic_high high 1k
Rlo logic_low vss 1k

* vctrl forced by one source, current read through a 0 V source per pump
Vsweep vc 0 {vmid_v}
Vup_meter vc vctrl_up 0
Vdn_meter vc vctrl_dn 0
Vidle_meter vc vctrl_idle 0
Vfup_meter vc vctrl_fup 0
Vfdn_meter vc vctrl_fdn 0

* bias stand-ins
Iup high ibias_up 10u
Idn high ibias_dn 10u
Iidle high ibias_idle 10u
Ifup high ibias_fup 10u
Ifdn high ibias_fdn 10u
Iloop high ibias_loop 10u

* up only, down only, idle, then frozen with up or down asserted
XUP logic_high logic_low logic_low logic_high logic_low ibias_up vctrl_up vdd vss charge_pump
XDN logic_low logic_high logic_high logic_low logic_low ibias_dn vctrl_dn vdd vss charge_pump
XIDLE logic_low logic_high logic_low logic_high logic_low ibias_idle vctrl_idle vdd vss charge_pump
XFUP logic_high logic_low logic_low logic_high logic_high ibias_fup vctrl_fup vdd vss charge_pump
XFDN logic_low logic_high logic_high logic_low logic_high ibias_fdn vctrl_fdn vdd vss charge_pump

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

* equal UP and DN pulses from the PFD at zero lead, onto filters preset to 0.55, 0.80 and 1.05 V
Xref ref vdd vss clock_source delay={edge}
Xfb fb vdd vss clock_source delay={edge}
Xret retime vdd vss clock_source delay={edge+5*period/8}
Ven en_src 0 pwl(0 0 0.2n 0 0.3n {vdd})
Ren en_src en 1k
Vpreset preset_src 0 pwl(0 {vdd} 4n {vdd} 4.1n 0)
Rpreset preset_src preset 1k
Vset_low set_low 0 {0.55*vdd/1.8}
Vset_high set_high 0 {1.05*vdd/1.8}
Iloop_low high ibias_loop_low 10u
Iloop_high high ibias_loop_high 10u
XPFD ref fb retime en up upb dn dnb vdd vss pfd
XLOOP up upb dn dnb vss ibias_loop vctrl vdd vss charge_pump
XFILTER vctrl vmid preset vdd vss loop_filter
XPFD_LOW ref fb retime en up_low upb_low dn_low dnb_low vdd vss pfd
XLOOP_LOW up_low upb_low dn_low dnb_low vss ibias_loop_low vctrl_low vdd vss charge_pump
XFILTER_LOW vctrl_low set_low preset vdd vss loop_filter
XPFD_HIGH ref fb retime en up_high upb_high dn_high dnb_high vdd vss pfd
XLOOP_HIGH up_high upb_high dn_high dnb_high vss ibias_loop_high vctrl_high vdd vss charge_pump
XFILTER_HIGH vctrl_high set_high preset vdd vss loop_filter

.option method=trap

.control
dc Vsweep 0.45 1.15 0.01
let iup = -i(vup_meter)*1e6
let idn = i(vdn_meter)*1e6
let mismatch = 200*(iup-idn)/(iup+idn)
let dump_error = abs(v(xidle.dump)-v(vc))*1e3
let freeze_up = abs(i(vfup_meter))*1e9
let freeze_dn = abs(i(vfdn_meter))*1e9
let inner = (v(vc) ge 0.549) and (v(vc) le 1.051)
let up_ua_045 = iup[0]
let dn_ua_045 = idn[0]
let mismatch_pct_045 = mismatch[0]
let up_ua_055 = iup[10]
let dn_ua_055 = idn[10]
let mismatch_pct_055 = mismatch[10]
let up_ua_080 = iup[35]
let dn_ua_080 = idn[35]
let mismatch_pct_080 = mismatch[35]
let up_ua_105 = iup[60]
let dn_ua_105 = idn[60]
let mismatch_pct_105 = mismatch[60]
let up_ua_115 = iup[70]
let dn_ua_115 = idn[70]
let mismatch_pct_115 = mismatch[70]
let mismatch_inner_max_pct = vecmax(abs(mismatch)*inner)
let mismatch_outer_max_pct = vecmax(abs(mismatch))
let dump_error_inner_max_mv = vecmax(dump_error*inner)
let dump_error_outer_max_mv = vecmax(dump_error)
let freeze_up_na = vecmax(freeze_up)
let freeze_dn_na = vecmax(freeze_dn)
foreach name up_ua_045 dn_ua_045 mismatch_pct_045 up_ua_055 dn_ua_055 mismatch_pct_055 up_ua_080 dn_ua_080 mismatch_pct_080 up_ua_105 dn_ua_105 mismatch_pct_105 up_ua_115 dn_ua_115 mismatch_pct_115 mismatch_inner_max_pct mismatch_outer_max_pct dump_error_inner_max_mv dump_error_outer_max_mv freeze_up_na freeze_dn_na
  print $name
end

* drift over 16 cycles of overlap-only pulses, sampled between pulses
tran 2p 48n
meas tran v_first find v(vctrl) at=7.6n
meas tran v_last find v(vctrl) at=47.6n
meas tran v_first_low find v(vctrl_low) at=7.6n
meas tran v_last_low find v(vctrl_low) at=47.6n
meas tran v_first_high find v(vctrl_high) at=7.6n
meas tran v_last_high find v(vctrl_high) at=47.6n
meas tran dump_low min v(xloop.dump) from=7.6n to=47.6n
meas tran dump_high max v(xloop.dump) from=7.6n to=47.6n
let drift_mv_per_cycle_080 = (v_last-v_first)*1e3/16
let drift_mv_per_cycle_055 = (v_last_low-v_first_low)*1e3/16
let drift_mv_per_cycle_105 = (v_last_high-v_first_high)*1e3/16

* UP excess in ps at the nominal 0.3 pF and 20 uA
let offset_ps_080 = drift_mv_per_cycle_080*1e-3*0.3e-12/20e-6*1e12
let offset_ps_055 = drift_mv_per_cycle_055*1e-3*0.3e-12/20e-6*1e12
let offset_ps_105 = drift_mv_per_cycle_105*1e-3*0.3e-12/20e-6*1e12
let dump_swing_mv = (dump_high-dump_low)*1e3
foreach name drift_mv_per_cycle_055 drift_mv_per_cycle_080 drift_mv_per_cycle_105 offset_ps_055 offset_ps_080 offset_ps_105 dump_swing_mv
  print $name
end
.endc
.end
