Bietap line bench: reference receiver, line and its bias, tap receivers with the core's loads
.include header.spice
.include cells.spice
.include line_params.spice

* The bias generator stays on vdd, so a step of vdd_ip leaves vctrl where the
* loop filter would hold it. The line and its bias have their own sources for power.
Vbias bias_vdd 0 {vdd}
Vip vip 0 {vdd_ip}
Vline line_vdd 0 {vdd_ip}
Vlinebias linebias_vdd 0 {vdd_ip}

* reference through 50 ohm, 50 ps edges
Vref ref_drive 0 pulse(0 {vdd_ip} {0.25/frate} 50p 50p {0.5/frate-50p} {1/frate})
Rref ref_drive ref 50
xrx ref refc ip in vip 0 reference_receiver

* bias generator, the pump, timer and monitor inputs as 2/1 diodes
xbias ibias_cp ibias_amp ibias_timer ibias_monitor vout_low vin_low vmid vin_high vout_high bias_vdd 0 bias_generator
XDCP ibias_cp ibias_cp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDTIMER ibias_timer ibias_timer 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDMONITOR ibias_monitor ibias_monitor 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* vctrl on the loop filter, tied to one ladder tap through 1 ohm, or set
* between two taps by a 10 Mohm divider, per run
Rvin_low vin_low vctrl {r_low}
Rvmid vmid vctrl {r_mid}
Rvin_high vin_high vctrl {r_high}
xfilter vctrl vmid preset vip 0 loop_filter

* logic pins through 1 kohm, 100 ps edges where they move
Vband0 band0_drive 0 {code0*vdd_ip}
Rband0 band0_drive band0 1k
Vband1 band1_drive 0 {code1*vdd_ip}
Rband1 band1_drive band1 1k
Vlow low_drive 0 0
Rpreset low_drive preset 1k
Rpd_en low_drive pd_en 1k
Ren_tap low_drive en_tap 1k
Ren_ref low_drive en_ref 1k
Rlos low_drive los 1k

* line and its bias
xlinebias vctrl ibias_amp pbias linebias_vdd 0 line_bias
xline ip in t0p t0n t1p t1n t2p t2n t3p t3n t4p t4n t5p t5n t6p t6n t7p t7n t8p t8n
+ pbias band0 band1 line_vdd 0 delay_line

* tap receivers
xtap0 t0p t0n c0 vip 0 tap_receiver
xtap1 t1p t1n c1 vip 0 tap_receiver
xtap2 t2p t2n c2 vip 0 tap_receiver
xtap3 t3p t3n c3 vip 0 tap_receiver
xtap4 t4p t4n c4 vip 0 tap_receiver
xtap5 t5p t5n c5 vip 0 tap_receiver
xtap6 t6p t6n c6 vip 0 tap_receiver
xtap7 t7p t7n c7 vip 0 tap_receiver
xtap8 t8p t8n c8 vip 0 tap_receiver

* Receiver loads as in bietap_core: the PFD, the guard, the output gates and
* the dummy pins, with the outputs off and the PFD disabled as during the search
xpfd c0 c8 c5 pd_en up upb dn dnb vip 0 pfd
xguard c0 c1 c2 c3 c5 c6 q1 q2 q3 q5 q6 vip 0 lock_guard
xgate0 c0 0 0 0 0 gdummy0 vip 0 output_gate
xrefenable refc en_ref los 0 ref_b vip 0 reference_enable
xgate1 c1 ref_b en_tap los 0 g1 vip 0 output_gate
xgate2 c2 ref_b en_tap los 0 g2 vip 0 output_gate
xgate3 c3 ref_b en_tap los 0 g3 vip 0 output_gate
xgate4 c4 ref_b en_tap los 0 g4 vip 0 output_gate
xgate5 c5 ref_b en_tap los 0 g5 vip 0 output_gate
xgate6 c6 ref_b en_tap los 0 g6 vip 0 output_gate
xgate7 c7 ref_b en_tap los 0 g7 vip 0 output_gate
xgate8 c8 ref_b en_tap los 0 g8 vip 0 output_gate
xclock1 c1 0 0 0 0 vip vip nc1 sky130_fd_sc_hd__dfrtp_1
xclock2 c2 0 0 0 0 vip vip nc2 sky130_fd_sc_hd__dfrtp_1
xclock3 c3 0 0 0 0 vip vip nc3 sky130_fd_sc_hd__dfrtp_1
xclock4 c4 0 0 0 0 vip vip nc4 sky130_fd_sc_hd__dfrtp_1
xclock6 c6 0 0 0 0 vip vip nc6 sky130_fd_sc_hd__dfrtp_1
xclock7 c7 0 0 0 0 vip vip nc7 sky130_fd_sc_hd__dfrtp_1
xguard4 0 c4 0 0 vip vip ng4 sky130_fd_sc_hd__dfxtp_1
xguard7 0 c7 0 0 vip vip ng7 sky130_fd_sc_hd__dfxtp_1
xguard8 0 c8 0 0 vip vip ng8 sky130_fd_sc_hd__dfxtp_1
CW_C0 c0 0 10f
CW_C1 c1 0 10f
CW_C2 c2 0 10f
CW_C3 c3 0 10f
CW_C4 c4 0 10f
CW_C5 c5 0 10f
CW_C6 c6 0 10f
CW_C7 c7 0 10f
CW_C8 c8 0 10f
CW_REF_B ref_b 0 10f

* Device bypass skips the flip-flops of the loads while their nodes sit
* still. It moves D by under 0.3% and cuts the CPU time by about a third.
.option method=trap klu bypass=1
.end
