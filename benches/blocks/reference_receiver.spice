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

* next stages: the line on ip/in, detector and divider inputs on refc
Vctrl vctrl 0 0.8
Vb0 band0 0 {vdd}
Vb1 band1 0 0
Xline ip in t0p t0n t1p t1n t2p t2n t3p t3n t4p t4n t5p t5n t6p t6n t7p t7n t8p t8n vctrl band0 band1 vdd 0 delay_line
Xdet refc 0 0 vdd vdd detector sky130_fd_sc_hd__inv_2
Xdiv refc 0 0 vdd vdd divider sky130_fd_sc_hd__inv_2

.option method=trap
.tran 2p 8n

.control
run
meas tran vsupply avg v(vdd)
let mid = vsupply / 2
let period = 1u / 400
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
