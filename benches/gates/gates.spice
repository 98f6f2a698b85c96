Bietap gates bench: reference, bias, detector, line at its lock vctrl, receivers, gates and buffers
.include header.spice
.include cells.spice

* Every run alters these sources before its transient, so they start at zero
vsupply vdd 0 {vdd}
vref ref_drive 0 pwl(0 0 1 0)
vband0 band0_drive 0 pwl(0 0 1 0)
vband1 band1_drive 0 pwl(0 0 1 0)
vpreset preset_drive 0 pwl(0 0 1 0)
ven_tap en_tap_drive 0 pwl(0 0 1 0)
ven_ref en_ref_drive 0 pwl(0 0 1 0)

* Time-step grid for the balance case. It drives only its own resistor.
vgrid grid 0 pwl(0 0 1 0)
rgrid grid 0 1meg

* reference and logic pins through their source resistances
rref ref_drive ref 50
rband0 band0_drive band0 1k
rband1 band1_drive band1 1k
rpreset preset_drive preset 1k
ren_tap en_tap_drive en_tap 1k
ren_ref en_ref_drive en_ref 1k

* reference, line and bias
xrx ref refc ip in vdd 0 reference_receiver
xline ip in t0p t0n t1p t1n t2p t2n t3p t3n t4p t4n t5p t5n t6p t6n t7p t7n t8p t8n
+ pbias band0 band1 vdd 0 delay_line
xlinebias vctrl ibias_amp pbias vdd 0 line_bias
xbias ibias_cp ibias_amp ibias_timer ibias_monitor vout_low vin_low vmid vin_high vout_high
+ vdd 0 bias_generator

* The pump is left out, so vctrl keeps its start value on the filter until the
* logic raises preset. rhold sets that value at the operating point and is opened
* before the first reference edge, as .ic would, but a run can alter it.
xfilter vctrl vmid preset vdd 0 loop_filter
vhold vctrl_start 0 0
rhold vctrl_start vctrl 100

* tap receivers
xtap0 t0p t0n c0 vdd 0 tap_receiver
xtap1 t1p t1n c1 vdd 0 tap_receiver
xtap2 t2p t2n c2 vdd 0 tap_receiver
xtap3 t3p t3n c3 vdd 0 tap_receiver
xtap4 t4p t4n c4 vdd 0 tap_receiver
xtap5 t5p t5n c5 vdd 0 tap_receiver
xtap6 t6p t6n c6 vdd 0 tap_receiver
xtap7 t7p t7n c7 vdd 0 tap_receiver
xtap8 t8p t8n c8 vdd 0 tap_receiver

* detector and divider
xdetector refc ibias_timer vout_high los backstop vdd 0 missing_edge_detector
xdivider refc clk_div8 vdd 0 divide_by_8

* output gates and buffers
xrefenable refc en_ref los backstop ref_b vdd 0 reference_enable
xgate1 c1 ref_b en_tap los backstop g1 vdd 0 output_gate
xgate2 c2 ref_b en_tap los backstop g2 vdd 0 output_gate
xgate3 c3 ref_b en_tap los backstop g3 vdd 0 output_gate
xgate4 c4 ref_b en_tap los backstop g4 vdd 0 output_gate
xgate5 c5 ref_b en_tap los backstop g5 vdd 0 output_gate
xgate6 c6 ref_b en_tap los backstop g6 vdd 0 output_gate
xgate7 c7 ref_b en_tap los backstop g7 vdd 0 output_gate
xgate8 c8 ref_b en_tap los backstop g8 vdd 0 output_gate
xbuffer1 g1 out1 vdd 0 output_buffer
xbuffer2 g2 out2 vdd 0 output_buffer
xbuffer3 g3 out3 vdd 0 output_buffer
xbuffer4 g4 out4 vdd 0 output_buffer
xbuffer5 g5 out5 vdd 0 output_buffer
xbuffer6 g6 out6 vdd 0 output_buffer
xbuffer7 g7 out7 vdd 0 output_buffer
xbuffer8 g8 out8 vdd 0 output_buffer

* PFD and guard pins
* The PFD and guard are left out. Every receiver output carries the kit's
* figures for one flip-flop clock pin and one data pin in their place (dfrtp_1
* CLK 1.79 fF and dfxtp_1 D 1.68 fF), because 18 flip-flops would cost a quarter
* of the run time. The dummy gate on c0 drives nothing here, so c0 carries its
* tap pin instead (10.44 fF with its wire, output_gate bench), as on the line deck.
cpin_c0 c0 0 13.91f
cpin_c1 c1 0 3.47f
cpin_c2 c2 0 3.47f
cpin_c3 c3 0 3.47f
cpin_c4 c4 0 3.47f
cpin_c5 c5 0 3.47f
cpin_c6 c6 0 3.47f
cpin_c7 c7 0 3.47f
cpin_c8 c8 0 3.47f

* routes, as in the core
cw_c0 c0 0 10f
cw_c1 c1 0 10f
cw_c2 c2 0 10f
cw_c3 c3 0 10f
cw_c4 c4 0 10f
cw_c5 c5 0 10f
cw_c6 c6 0 10f
cw_c7 c7 0 10f
cw_c8 c8 0 10f
cw_los los 0 10f
cw_backstop backstop 0 10f
cw_ref_b ref_b 0 10f
cw_clock clk_div8 0 5f

* output pins
cload1 out1 0 100f
cload2 out2 0 100f
cload3 out3 0 100f
cload4 out4 0 100f
cload5 out5 0 100f
cload6 out6 0 100f
cload7 out7 0 100f
cload8 out8 0 100f

* The divider's flip-flops hold any state, and any power-up state counts. At
* ff_cold the operating point left one of them between the rails, so they
* start from a forced low q and settle to a rail well before the first edge.
.ic v(xdivider.q1)=0 v(xdivider.q2)=0 v(xdivider.q3)=0
.option method=trap klu
.end
