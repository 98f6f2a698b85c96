* Tap receiver testbench: delay and duty distortion on tap 4 of the line
.include corner.spice
.include cells.spice

* supplies, the receiver under test on its own
Vdd vdd 0 {vdd}
Vdut vdut 0 {vdd}

* reference through 50 ohm, 50 ps edges
Vsrc src 0 pulse(0 {vdd} 0.3n 50p 50p {0.5u/fref_mhz-50p} {1u/fref_mhz})
Rsrc src ref 50
Xrefrx ref refc ip in vdd 0 reference_receiver
Crefc refc 0 10f

* bias generator, the pump, timer and monitor inputs as 2/1 diodes
Xbias ibias_cp ibias_amp ibias_timer ibias_monitor vout_low vin_low vmid vin_high vout_high vdd 0 bias_generator
XDCP ibias_cp ibias_cp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDTIMER ibias_timer ibias_timer 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDMONITOR ibias_monitor ibias_monitor 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* vctrl on the loop filter at vmid, band 1, the band that holds 400 MHz at tt
Rvmid vmid vctrl 1
Vpreset preset_drive 0 0
Rpreset preset_drive preset 1k
Xfilter vctrl vmid preset vdd 0 loop_filter
Vband0 code0s 0 {vdd}
Rband0 code0s band0 1k
Vband1 band1 0 0
Xlinebias vctrl ibias_amp pbias vdd 0 line_bias

* line drives the receiver, every other tap carries its own receiver
Xline ip in t0p t0n t1p t1n t2p t2n t3p t3n t4p t4n t5p t5n t6p t6n t7p t7n t8p t8n pbias band0 band1 vdd 0 delay_line
Xrx0 t0p t0n c0 vdd 0 tap_receiver
Xrx1 t1p t1n c1 vdd 0 tap_receiver
Xrx2 t2p t2n c2 vdd 0 tap_receiver
Xrx3 t3p t3n c3 vdd 0 tap_receiver
Xrx5 t5p t5n c5 vdd 0 tap_receiver
Xrx6 t6p t6n c6 vdd 0 tap_receiver
Xrx7 t7p t7n c7 vdd 0 tap_receiver
Xrx8 t8p t8n c8 vdd 0 tap_receiver

* receiver under test with the core loads: pfd clock, guard data, output-gate flip-flop and nand
Xdut t4p t4n c4 vdut 0 tap_receiver
Xpfd c4 0 vdd 0 0 vdd vdd pfd_q sky130_fd_sc_hd__dfrtp_1
Xgrd 0 c4 vdd 0 0 vdd vdd grd_q sky130_fd_sc_hd__dfrtp_1
Xgff c4 0 vdd 0 0 vdd vdd gff_q sky130_fd_sc_hd__dfrtn_1
Xgnd c4 vdd 0 0 vdd vdd gnd_y sky130_fd_sc_hd__nand2_1

.option method=trap
.tran 5p 12n 0 5p

.control
run
meas tran vsupply avg v(vdd)
let mid = vsupply / 2
let period = 2.5e-9
meas tran tap_rise when v(t4p)=v(t4n) rise=3
meas tran tap_fall when v(t4p)=v(t4n) fall=3
meas tran out_rise when v(c4)=$&mid rise=3
meas tran out_fall when v(c4)=$&mid fall=3
meas tran idut avg i(vdut) from=tap_rise to=tap_rise+period
let delay_rise_ps = (out_rise - tap_rise) * 1e12
let delay_fall_ps = (out_fall - tap_fall) * 1e12
let delay_ps = (delay_rise_ps + delay_fall_ps) / 2
let duty_ps = ((out_fall - out_rise) - (tap_fall - tap_rise)) * 1e12
let power_mw = -idut * vsupply * 1e3
echo "delay_rise_ps = $&delay_rise_ps"
echo "delay_fall_ps = $&delay_fall_ps"
echo "delay_ps = $&delay_ps"
echo "duty_ps = $&duty_ps"
echo "power_mw = $&power_mw"
.endc
.end
