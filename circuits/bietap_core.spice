* Bietap core: the blocks connected as in the plan's diagram
.subckt bietap_core ref band0 band1 preset pd_en hold inner en_tap en_ref
+ out1 out2 out3 out4 out5 out6 out7 out8 clk_div8 los q1 q2 q3 q5 q6 vc_low vc_high vdd vss

* reference and line
xrx ref refc ip in vdd vss reference_receiver
xline ip in t0p t0n t1p t1n t2p t2n t3p t3n t4p t4n t5p t5n t6p t6n t7p t7n t8p t8n
+ pbias band0 band1 vdd vss delay_line
xlinebias vctrl ibias_amp pbias vdd vss line_bias

* tap receivers
xtap0 t0p t0n c0 vdd vss tap_receiver
xtap1 t1p t1n c1 vdd vss tap_receiver
xtap2 t2p t2n c2 vdd vss tap_receiver
xtap3 t3p t3n c3 vdd vss tap_receiver
xtap4 t4p t4n c4 vdd vss tap_receiver
xtap5 t5p t5n c5 vdd vss tap_receiver
xtap6 t6p t6n c6 vdd vss tap_receiver
xtap7 t7p t7n c7 vdd vss tap_receiver
xtap8 t8p t8n c8 vdd vss tap_receiver

* loop
xpfd c0 c8 c5 pd_en up upb dn dnb vdd vss pfd
xfreeze hold los vss vss vdd vdd freeze sky130_fd_sc_hd__or2_1
xpump up upb dn dnb freeze ibias_cp vctrl vdd vss charge_pump
xfilter vctrl vmid preset vdd vss loop_filter
xbias ibias_cp ibias_amp ibias_timer ibias_monitor vout_low vin_low vmid vin_high vout_high
+ vdd vss bias_generator

* guard, monitor and loss of reference
xguard c0 c1 c2 c3 c5 c6 q1 q2 q3 q5 q6 vdd vss lock_guard
xmonitor vctrl vin_low vin_high vout_low vout_high inner ibias_monitor vc_low vc_high vdd vss vctrl_monitor
xdetector refc ibias_timer vout_high los backstop vdd vss missing_edge_detector
xdivider refc clk_div8 vdd vss divide_by_8

* output gates and buffers
xgate1 c1 refc en_tap en_ref los backstop g1 vdd vss output_gate
xgate2 c2 refc en_tap en_ref los backstop g2 vdd vss output_gate
xgate3 c3 refc en_tap en_ref los backstop g3 vdd vss output_gate
xgate4 c4 refc en_tap en_ref los backstop g4 vdd vss output_gate
xgate5 c5 refc en_tap en_ref los backstop g5 vdd vss output_gate
xgate6 c6 refc en_tap en_ref los backstop g6 vdd vss output_gate
xgate7 c7 refc en_tap en_ref los backstop g7 vdd vss output_gate
xgate8 c8 refc en_tap en_ref los backstop g8 vdd vss output_gate
xbuffer1 g1 out1 vdd vss output_buffer
xbuffer2 g2 out2 vdd vss output_buffer
xbuffer3 g3 out3 vdd vss output_buffer
xbuffer4 g4 out4 vdd vss output_buffer
xbuffer5 g5 out5 vdd vss output_buffer
xbuffer6 g6 out6 vdd vss output_buffer
xbuffer7 g7 out7 vdd vss output_buffer
xbuffer8 g8 out8 vdd vss output_buffer

* Dummy pins: every receiver output carries one PFD-type clock pin, one guard
* pin and one output-gate input pair, so no tap is loaded more than another.
* The exception is c0, whose guard pin is the guard's clock buffer and carries
* 1.3 fF more than a data pin (lock_guard bench).
xgate0 c0 vss vss vss vss gdummy0 vdd vss output_gate
xclock1 c1 vss vss vss vss vdd vdd nc1 sky130_fd_sc_hd__dfrtp_1
xclock2 c2 vss vss vss vss vdd vdd nc2 sky130_fd_sc_hd__dfrtp_1
xclock3 c3 vss vss vss vss vdd vdd nc3 sky130_fd_sc_hd__dfrtp_1
xclock4 c4 vss vss vss vss vdd vdd nc4 sky130_fd_sc_hd__dfrtp_1
xclock6 c6 vss vss vss vss vdd vdd nc6 sky130_fd_sc_hd__dfrtp_1
xclock7 c7 vss vss vss vss vdd vdd nc7 sky130_fd_sc_hd__dfrtp_1
xguard4 vss c4 vss vss vdd vdd ng4 sky130_fd_sc_hd__dfxtp_1
xguard7 vss c7 vss vss vdd vdd ng7 sky130_fd_sc_hd__dfxtp_1
xguard8 vss c8 vss vss vdd vdd ng8 sky130_fd_sc_hd__dfxtp_1

* Routes between blocks. Nets that a block already loads in its own file
* (vctrl, band, bias, thresholds, refc, ip, in, up, dn) get nothing more here.
CW_C0 c0 vss 10f
CW_C1 c1 vss 10f
CW_C2 c2 vss 10f
CW_C3 c3 vss 10f
CW_C4 c4 vss 10f
CW_C5 c5 vss 10f
CW_C6 c6 vss 10f
CW_C7 c7 vss 10f
CW_C8 c8 vss 10f
CW_FREEZE freeze vss 2f
CW_LOS los vss 10f
.ends bietap_core
