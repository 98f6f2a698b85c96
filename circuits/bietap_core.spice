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
xlimit up dn long vdd vss pulse_limit
xfreeze hold los long vss vss vdd vdd freeze sky130_fd_sc_hd__or3_1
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
xrefenable refc en_ref los backstop ref_b vdd vss reference_enable
xgate1 c1 ref_b en_tap los backstop g1 vdd vss output_gate
xgate2 c2 ref_b en_tap los backstop g2 vdd vss output_gate
xgate3 c3 ref_b en_tap los backstop g3 vdd vss output_gate
xgate4 c4 ref_b en_tap los backstop g4 vdd vss output_gate
xgate5 c5 ref_b en_tap los backstop g5 vdd vss output_gate
xgate6 c6 ref_b en_tap los backstop g6 vdd vss output_gate
xgate7 c7 ref_b en_tap los backstop g7 vdd vss output_gate
xgate8 c8 ref_b en_tap los backstop g8 vdd vss output_gate
xbuffer1 g1 out1 vdd vss output_buffer
xbuffer2 g2 out2 vdd vss output_buffer
xbuffer3 g3 out3 vdd vss output_buffer
xbuffer4 g4 out4 vdd vss output_buffer
xbuffer5 g5 out5 vdd vss output_buffer
xbuffer6 g6 out6 vdd vss output_buffer
xbuffer7 g7 out7 vdd vss output_buffer
xbuffer8 g8 out8 vdd vss output_buffer

* Dummy pins. Every receiver output carries one PFD-type clock pin, one guard
* data pin, one guard clock-buffer input and one output gate wired as gates 1
* to 8, each real or a dummy, so that no tap is loaded more than another.

* Gate 0 drives no buffer. A capacitor as large as a buffer's input and its
* wire stands in, which saves the 0.047 mW that a buffer into its own wire
* drew at tt (power split bench). A pad's 100 fF on that buffer had moved no
* spacing by more than 0.02 ps at tt, so the gate's output load does not
* reach c0.
xgate0 c0 ref_b en_tap los backstop g0 vdd vss output_gate
CB0 g0 vss 8f

* PFD-type clock pins
* Each is a dfrtp_1's clock inverter alone, with its wire. The charge that a
* gate pin draws over a whole edge depends only on the node voltages before
* and after it, so the tap sees the kit pin without the cell's second clock
* inverter and clocked pass gates, which cost power and nothing else.
XPCN1 ckb1 c1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ dfrtp_1 clock inverter, 1.331 fF at tt as the kit pin, pin_replicas bench
XPCP1 ckb1 c1 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ as XPCN1
CW_CKB1 ckb1 vss 2f
XPCN2 ckb2 c2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XPCN1
XPCP2 ckb2 c2 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ as XPCP1
CW_CKB2 ckb2 vss 2f
XPCN3 ckb3 c3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XPCN1
XPCP3 ckb3 c3 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ as XPCP1
CW_CKB3 ckb3 vss 2f
XPCN4 ckb4 c4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XPCN1
XPCP4 ckb4 c4 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ as XPCP1
CW_CKB4 ckb4 vss 2f
XPCN6 ckb6 c6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XPCN1
XPCP6 ckb6 c6 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ as XPCP1
CW_CKB6 ckb6 vss 2f
XPCN7 ckb7 c7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XPCN1
XPCP7 ckb7 c7 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ as XPCP1
CW_CKB7 ckb7 vss 2f

* guard data pins, each a dfxtp_1's data inverter alone
XGDN0 db0 c0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ dfxtp_1 data inverter, 1.090 fF at tt as the kit pin, pin_replicas bench
XGDP0 db0 c0 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XGDN0
CW_DB0 db0 vss 2f
XGDN4 db4 c4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XGDN0
XGDP4 db4 c4 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XGDP0
CW_DB4 db4 vss 2f
XGDN7 db7 c7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XGDN0
XGDP7 db7 c7 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XGDP0
CW_DB7 db7 vss 2f
XGDN8 db8 c8 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XGDN0
XGDP8 db8 c8 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XGDP0
CW_DB8 db8 vss 2f

* Copies of the guard's clock buffer on c1 to c8, to match the real one on c0.
* Each copy's second stage is kept as gate capacitance only (drains on the
* rails), so gcb carries the load of clk_b without a switching output, which
* saved 0.057 mW at tt over the eight copies (power split bench).
XGCN1 gcb1 c1 vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ same as XMN1 of lock_guard
XGCP1 gcb1 c1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as XMP1 of lock_guard
XGSN1 vss gcb1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gate of XMN2 of lock_guard, so gcb switches as clk_b does
XGSP1 vdd gcb1 vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98 $ gate of XMP2 of lock_guard
CW_GCB1 gcb1 vss 2f
XGCN2 gcb2 c2 vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ as XGCN1
XGCP2 gcb2 c2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XGCP1
XGSN2 vss gcb2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XGSN1
XGSP2 vdd gcb2 vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98 $ as XGSP1
CW_GCB2 gcb2 vss 2f
XGCN3 gcb3 c3 vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ as XGCN1
XGCP3 gcb3 c3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XGCP1
XGSN3 vss gcb3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XGSN1
XGSP3 vdd gcb3 vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98 $ as XGSP1
CW_GCB3 gcb3 vss 2f
XGCN4 gcb4 c4 vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ as XGCN1
XGCP4 gcb4 c4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XGCP1
XGSN4 vss gcb4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XGSN1
XGSP4 vdd gcb4 vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98 $ as XGSP1
CW_GCB4 gcb4 vss 2f
XGCN5 gcb5 c5 vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ as XGCN1
XGCP5 gcb5 c5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XGCP1
XGSN5 vss gcb5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XGSN1
XGSP5 vdd gcb5 vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98 $ as XGSP1
CW_GCB5 gcb5 vss 2f
XGCN6 gcb6 c6 vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ as XGCN1
XGCP6 gcb6 c6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XGCP1
XGSN6 vss gcb6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XGSN1
XGSP6 vdd gcb6 vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98 $ as XGSP1
CW_GCB6 gcb6 vss 2f
XGCN7 gcb7 c7 vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ as XGCN1
XGCP7 gcb7 c7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XGCP1
XGSN7 vss gcb7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XGSN1
XGSP7 vdd gcb7 vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98 $ as XGSP1
CW_GCB7 gcb7 vss 2f
XGCN8 gcb8 c8 vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ as XGCN1
XGCP8 gcb8 c8 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XGCP1
XGSN8 vss gcb8 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XGSN1
XGSP8 vdd gcb8 vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98 $ as XGSP1
CW_GCB8 gcb8 vss 2f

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
CW_REF_B ref_b vss 10f
.ends bietap_core
