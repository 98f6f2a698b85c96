Bietap gate bench, line runs: the line and its receivers with the pins of the case deck as capacitors
.include header.spice
.include cells.spice

* Every run alters these sources before its transient
vsupply vdd 0 {vdd}
vref ref_drive 0 pwl(0 0 1 0)
vband0 band0_drive 0 pwl(0 0 1 0)
vband1 band1_drive 0 pwl(0 0 1 0)
vvctrl vctrl_drive 0 pwl(0 0 1 0)
rref ref_drive ref 50
rband0 band0_drive band0 1k
rband1 band1_drive band1 1k

* vctrl is driven here, through the filter, so that one run can visit several
* points of the search
rvctrl vctrl_drive vctrl 100

* reference, line and bias
xrx ref refc ip in vdd 0 reference_receiver
xline ip in t0p t0n t1p t1n t2p t2n t3p t3n t4p t4n t5p t5n t6p t6n t7p t7n t8p t8n
+ pbias band0 band1 vdd 0 delay_line
xlinebias vctrl ibias_amp pbias vdd 0 line_bias
xbias ibias_cp ibias_amp ibias_timer ibias_monitor vout_low vin_low vmid vin_high vout_high
+ vdd 0 bias_generator
xfilter vctrl vmid 0 vdd 0 loop_filter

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

* The divider sets the phase of the logic's changes in the case runs, and the
* detector keeps refc loaded as there.
xdetector refc ibias_timer vout_high los backstop vdd 0 missing_edge_detector
xdivider refc clk_div8 vdd 0 divide_by_8

* receiver loads
* Each tap carries its output gate's tap pin (10.44 fF with its wire, output_gate
* bench), the two flip-flop pins of the case deck (3.47 fF) and its 10 fF route.
* refc carries the reference enable's pin (9.12 fF with its wire, output_gate
* bench).
cload_c0 c0 0 23.91f
cload_c1 c1 0 23.91f
cload_c2 c2 0 23.91f
cload_c3 c3 0 23.91f
cload_c4 c4 0 23.91f
cload_c5 c5 0 23.91f
cload_c6 c6 0 23.91f
cload_c7 c7 0 23.91f
cload_c8 c8 0 23.91f
cload_refc refc 0 9.12f
cw_los los 0 10f
cw_backstop backstop 0 10f
cw_clock clk_div8 0 5f

.option method=trap klu
.end
