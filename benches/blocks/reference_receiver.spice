* Reference receiver testbench: ip/in skew, duty distortion and delay
.include corner.spice
.include cells.spice

.param period={1u/fref_mhz}
.param mid={vdd/2}

* supplies
Vdd vdd 0 {vdd}
Vrx vrx 0 {vdd}

* reference through 50 ohm, 50 ps edges
Vsrc src 0 pulse(0 {vdd} 0.3n 50p 50p {period/2-50p} {period})
Rsrc src ref 50

* receiver under test on its own supply
Xrx ref refc ip in vrx 0 reference_receiver

* bias generator, the line's bias converter and the logic pins, as in the core
Vbias vbias 0 {vdd}
Xbias ibias_cp ibias_amp ibias_timer ibias_monitor vout_low vin_low vmid vin_high vout_high vbias 0 bias_generator
Xcp ibias_cp ibias_cp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xmon ibias_monitor ibias_monitor 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xlinebias vmid ibias_amp pbias vdd 0 line_bias
Vb0 band0_drive 0 {vdd}
Vb1 band1_drive 0 0
Vtap en_tap_drive 0 {vdd}
Rb0 band0_drive band0 1k
Rb1 band1_drive band1 1k
Rtap en_tap_drive en_tap 1k

* next stages: the line on ip and in, and on refc the reference enable, the
* missing-edge detector and the divider. The nine output gates hang on the
* reference enable's ref_b, not on refc.
Xline ip in t0p t0n t1p t1n t2p t2n t3p t3n t4p t4n t5p t5n t6p t6n t7p t7n t8p t8n pbias band0 band1 vdd 0 delay_line
Xrefenable refc 0 los backstop ref_b vdd 0 reference_enable
Xgate0 0 ref_b en_tap los backstop g0 vdd 0 output_gate
Xgate1 0 ref_b en_tap los backstop g1 vdd 0 output_gate
Xgate2 0 ref_b en_tap los backstop g2 vdd 0 output_gate
Xgate3 0 ref_b en_tap los backstop g3 vdd 0 output_gate
Xgate4 0 ref_b en_tap los backstop g4 vdd 0 output_gate
Xgate5 0 ref_b en_tap los backstop g5 vdd 0 output_gate
Xgate6 0 ref_b en_tap los backstop g6 vdd 0 output_gate
Xgate7 0 ref_b en_tap los backstop g7 vdd 0 output_gate
Xgate8 0 ref_b en_tap los backstop g8 vdd 0 output_gate
Xdetector refc ibias_timer vout_high los backstop vdd 0 missing_edge_detector
Xdivider refc clk_div8 vdd 0 divide_by_8
Cos los 0 10f

.csparam tperiod={period}
.option method=trap
.tran 2p 8n

.control
run
meas tran vsupply avg v(vdd)
let mid = vsupply / 2
let period = tperiod
meas tran ref_rise when v(ref)=$&mid rise=2
meas tran ref_fall when v(ref)=$&mid fall=2
meas tran ip_rise when v(ip)=$&mid rise=2
meas tran ip_fall when v(ip)=$&mid fall=2
meas tran in_fall when v(in)=$&mid fall=2
meas tran in_rise when v(in)=$&mid rise=2
meas tran refc_rise when v(refc)=$&mid rise=2
meas tran refc_fall when v(refc)=$&mid fall=2
meas tran irx avg i(vrx) from=ref_rise to=ref_rise+period
let skew_rise = abs(ip_rise - in_fall) * 1e12
let skew_fall = abs(ip_fall - in_rise) * 1e12
let skew_ps = max(skew_rise, skew_fall)
let ref_high = ref_fall - ref_rise
let duty_ip_ps = ((ip_fall - ip_rise) - ref_high) * 1e12
let duty_in_ps = ((in_rise - in_fall) - ref_high) * 1e12
let duty_refc_ps = ((refc_fall - refc_rise) - ref_high) * 1e12
let delay_ip_ps = (ip_rise - ref_rise) * 1e12
let delay_refc_ps = (refc_rise - ref_rise) * 1e12
let power_mw = -irx * vsupply * 1e3
echo "skew_ps = $&skew_ps"
echo "duty_ip_ps = $&duty_ip_ps"
echo "duty_in_ps = $&duty_in_ps"
echo "duty_refc_ps = $&duty_refc_ps"
echo "delay_ip_ps = $&delay_ip_ps"
echo "delay_refc_ps = $&delay_refc_ps"
echo "power_mw = $&power_mw"
.endc
.end
