* PFD testbench: pulse widths against lead, reset overlap, retimed enable and clear, power with the pump as load
.include corner.spice
.include cells.spice

.param period={1e-6/fref_mhz}
.param edge=2n
.param vmid_v={0.8*vdd/1.8}

Vdd vdd 0 {vdd}
Vss vss 0 0
Vpfd vdd_pfd 0 {vdd}
Vpump vdd_pump 0 {vdd}
Vvctrl vctrl 0 {vmid_v}

* clock drivers, the strength of a tap receiver output
.subckt clock_driver in out vdd vss
XMN1 mid in vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN2 out mid vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
C1 mid vss 2f
C2 out vss 10f
.ends

* sources through 50 Ohm with 50 ps edges, inverted by the drivers
.subckt clock_source out vdd vss delay=0
Vclk raw vss pulse({vdd} 0 {delay} 50p 50p {period/2-50p} {period})
R1 raw in 50
XDRV in mid vdd vss clock_driver
XDRV2 mid out vdd vss clock_driver
.ends

* every flip-flop clock pin gets its own driver, so no reference is loaded more than its fb
Xref0 ref0 vdd vss clock_source delay={edge}
Xrefp refp vdd vss clock_source delay={edge}
Xrefm refm vdd vss clock_source delay={edge}
Xrefq refq vdd vss clock_source delay={edge}
Xret retime vdd vss clock_source delay={edge+5*period/8}
Xfb0 fb0 vdd vss clock_source delay={edge}
Xfbp fbp vdd vss clock_source delay={edge-50p}
Xfbm fbm vdd vss clock_source delay={edge+50p}
Xfbq fbq vdd vss clock_source delay={edge-period/4}

* enables through 1 kOhm with 100 ps edges
Ven en_src 0 pwl(0 0 0.5n 0 0.6n {vdd})
Ren en_src en 1k
Venq enq_src 0 pwl(0 0 5.3n 0 5.4n {vdd} 18.5n {vdd} 18.6n 0)
Renq enq_src enq 1k

* A bias generator of the core's for each pump load, its unused outputs ended
* in 10 uA diodes. The first pump's bias current is metered into its power.
.subckt pump_bias ibias vdd vss
XBIAS ibias amp timer monitor vout_low vin_low vmid vin_high vout_high vdd vss bias_generator
XNA amp amp vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNT timer timer vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNM monitor monitor vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends
XB0 ibias0_source vdd vss pump_bias
Vbias0_meter ibias0_source ibias0 0
XBP ibiasp vdd vss pump_bias
XBM ibiasm vdd vss pump_bias
XBQ ibiasq vdd vss pump_bias

* lead 0, +50 ps and -50 ps, each loaded by a pump
XPFD0 ref0 fb0 retime en up0 upb0 dn0 dnb0 vdd_pfd vss pfd
XCP0 up0 upb0 dn0 dnb0 vss ibias0 vctrl vdd_pump vss charge_pump
XPFDP refp fbp retime en upp upbp dnp dnbp vdd vss pfd
XCPP upp upbp dnp dnbp vss ibiasp vctrl vdd vss charge_pump
XPFDM refm fbm retime en upm upbm dnm dnbm vdd vss pfd
XCPM upm upbm dnm dnbm vss ibiasm vctrl vdd vss charge_pump

* enable and clear, fb leading by a quarter period
XPFDQ refq fbq retime enq upq upbq dnq dnbq vdd vss pfd
XCPQ upq upbq dnq dnbq vss ibiasq vctrl vdd vss charge_pump

* retime pin against one kit flip-flop clock pin, each from its own driver
Xretpin retpin_drive vdd vss clock_source delay={edge}
Xclkpin clkpin_drive vdd vss clock_source delay={edge}
Vretpin_sense retpin_drive retpin 0
Vclkpin_sense clkpin_drive clkpin 0
XPFDL 0 0 retpin 0 upl upbl dnl dnbl vdd vss pfd
XCLKPIN clkpin vss vss vss vss vdd vdd clkpin_q sky130_fd_sc_hd__dfrtp_1

.csparam tperiod={period}
.option method=trap

.control
tran 2p 30n
let half = v(vdd)[0]/2

* widths and lead, the first compared edge after the enable
meas tran m_lead0 trig v(fb0) val=$&half rise=3 targ v(ref0) val=$&half rise=3
meas tran m_leadp trig v(fbp) val=$&half rise=3 targ v(refp) val=$&half rise=3
meas tran m_leadm trig v(fbm) val=$&half rise=3 targ v(refm) val=$&half rise=3
meas tran m_up0 trig v(up0) val=$&half rise=1 targ v(up0) val=$&half fall=1
meas tran m_dn0 trig v(dn0) val=$&half rise=1 targ v(dn0) val=$&half fall=1
meas tran m_upp trig v(upp) val=$&half rise=1 targ v(upp) val=$&half fall=1
meas tran m_dnp trig v(dnp) val=$&half rise=1 targ v(dnp) val=$&half fall=1
meas tran m_upm trig v(upm) val=$&half rise=1 targ v(upm) val=$&half fall=1
meas tran m_dnm trig v(dnm) val=$&half rise=1 targ v(dnm) val=$&half fall=1
meas tran m_overlap trig v(dn0) val=$&half rise=1 targ v(up0) val=$&half fall=1
meas tran m_up0_late trig v(up0) val=$&half rise=5 targ v(up0) val=$&half fall=5
meas tran m_reset_low trig v(xpfd0.reset_b) val=$&half fall=1 targ v(xpfd0.reset_b) val=$&half rise=2

* complement skew at the pump inputs
meas tran t_up_rise when v(up0)=$&half rise=2
meas tran t_upb_fall when v(upb0)=$&half fall=2
meas tran t_up_fall when v(up0)=$&half fall=2
meas tran t_upb_rise when v(upb0)=$&half rise=2
meas tran t_dn_rise when v(dn0)=$&half rise=2
meas tran t_dnb_fall when v(dnb0)=$&half fall=2
meas tran t_dn_fall when v(dn0)=$&half fall=2
meas tran t_dnb_rise when v(dnb0)=$&half rise=2

* retimed enable: en rises at 5.3 ns, and the retime falling edges near 6.3 ns and 8.8 ns capture it
meas tran t_en_rise when v(enq)=$&half rise=1
meas tran t_capture when v(retime)=$&half fall=3
meas tran t_release when v(xpfdq.reset_b)=$&half rise=1
meas tran t_first_up when v(upq)=$&half rise=1
meas tran t_en_fall when v(enq)=$&half fall=1
meas tran t_cleared when v(upq)=$&half fall=4
meas tran up_after_clear max v(upq) from=19.5n to=30n
meas tran dn_after_clear max v(dnq) from=19.5n to=30n
meas tran i_pfd avg i(vpfd) from=12n to=22n

* pin charge over the fourth rising and falling clock edges
meas tran pin_rise when v(clkpin)=$&half rise=4
meas tran pin_fall when v(clkpin)=$&half fall=4
let from = pin_rise - 0.3n
let to = pin_rise + 0.6n
meas tran retime_rise_charge integ i(vretpin_sense) from=$&from to=$&to
meas tran clock_rise_charge integ i(vclkpin_sense) from=$&from to=$&to
let from = pin_fall - 0.3n
let to = pin_fall + 0.6n
meas tran retime_fall_charge integ i(vretpin_sense) from=$&from to=$&to
meas tran clock_fall_charge integ i(vclkpin_sense) from=$&from to=$&to
meas tran i_pump avg i(vpump) from=12n to=22n
meas tran i_bias0 avg i(vbias0_meter) from=12n to=22n

let up_width_lead0_ps = m_up0*1e12
let dn_width_lead0_ps = m_dn0*1e12
let up_minus_dn_lead0_ps = (m_up0-m_dn0)*1e12
let lead0_ps = m_lead0*1e12
let up_width_lead50_ps = m_upp*1e12
let dn_width_lead50_ps = m_dnp*1e12
let up_minus_dn_lead50_ps = (m_upp-m_dnp)*1e12
let lead50_ps = m_leadp*1e12
let up_width_lag50_ps = m_upm*1e12
let dn_width_lag50_ps = m_dnm*1e12
let up_minus_dn_lag50_ps = (m_upm-m_dnm)*1e12
let lag50_ps = m_leadm*1e12
let overlap_ps = m_overlap*1e12
let reset_pulse_ps = m_reset_low*1e12
let width_drift_ps = (m_up0_late-m_up0)*1e12
let skew_up_on_ps = (t_upb_fall-t_up_rise)*1e12
let skew_up_off_ps = (t_upb_rise-t_up_fall)*1e12
let skew_dn_on_ps = (t_dnb_fall-t_dn_rise)*1e12
let skew_dn_off_ps = (t_dnb_rise-t_dn_fall)*1e12
let t_en_fraction = (t_release-t_capture)/tperiod
let en_to_first_up_periods = (t_first_up-t_en_rise)/tperiod
let en_clear_ps = (t_cleared-t_en_fall)*1e12
let cleared_max_v = up_after_clear
if dn_after_clear > up_after_clear
  let cleared_max_v = dn_after_clear
end
let pfd_power_uw = -i_pfd*v(vdd)[0]*1e6
let pump_power_uw = (i_bias0-i_pump)*v(vdd)[0]*1e6
let loop_power_mw = (pfd_power_uw+pump_power_uw)*1e-3
let retime_input_ff = retime_rise_charge/v(vdd)[0]*1e15
let clock_pin_ff = clock_rise_charge/v(vdd)[0]*1e15
let retime_fall_ff = -retime_fall_charge/v(vdd)[0]*1e15
let clock_pin_fall_ff = -clock_fall_charge/v(vdd)[0]*1e15
foreach name lead0_ps up_width_lead0_ps dn_width_lead0_ps up_minus_dn_lead0_ps lead50_ps up_width_lead50_ps dn_width_lead50_ps up_minus_dn_lead50_ps lag50_ps up_width_lag50_ps dn_width_lag50_ps up_minus_dn_lag50_ps overlap_ps reset_pulse_ps width_drift_ps skew_up_on_ps skew_up_off_ps skew_dn_on_ps skew_dn_off_ps t_en_fraction en_to_first_up_periods en_clear_ps cleared_max_v pfd_power_uw pump_power_uw loop_power_mw retime_input_ff clock_pin_ff retime_fall_ff clock_pin_fall_ff
  print $name
end
.endc
.end
