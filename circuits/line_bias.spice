* Line bias, vctrl to pull-up current on res_high_po
.subckt line_bias vctrl ibias pbias vdd vss

* top reference, 24/36 of vdd from equal units
XRT1 vdd vtop_tap vss sky130_fd_pr__res_high_po w=1.41 l=176 $ 42 kohm unit, 14 uA through the divider
XRT2 vtop_tap vtop_b vss sky130_fd_pr__res_high_po w=1.41 l=176 $ as XRT1, equal units keep vtop an exact fraction of vdd
XRT3 vtop_b vss vss sky130_fd_pr__res_high_po w=1.41 l=176 $ as XRT1

* The reference is filtered to vss below the loop bandwidth, so supply ripple
* above it does not reach the pull-up current. vctrl, held on the loop filter,
* does not move with the supply either.
XRV vtop_tap vtop vss sky130_fd_pr__res_high_po w=0.35 l=200 $ 200 kohm, carries no current
XCV vtop vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF, pole near 0.7 MHz

* Matched followers on vtop and vctrl. Their thresholds cancel in the
* difference of the two resistor currents, (vtop - vctrl)/R.
XNT top_d vtop top_s vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ lvt keeps the vctrl follower on down to about 0.5 V at ss_cold
XNC ctrl_d vctrl ctrl_s vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ equal to XNT, a narrower one flattens the fast end
XRT top_s vss vss sky130_fd_pr__res_high_po w=1.41 l=170 $ 40 kohm, 15 uA from vtop at tt
XRC ctrl_s vss vss sky130_fd_pr__res_high_po w=1.41 l=170 $ equal to XRT

* vctrl current folded onto the top follower's drain, the difference into XPT1
XPC1 ctrl_d ctrl_d vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ low Vsg leaves the followers' drains room above their sources at ss_cold
XPC2 top_d ctrl_d vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ copies XPC1
XPT1 top_d top_d vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ same as XPC1
XPT2 diff top_d vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ copies XPT1
XND1 diff diff vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit of the output mirror
XND2 pbias diff vss vss sky130_fd_pr__nfet_01v8 w=24.5 l=1 ad=7.105 as=7.105 pd=49.58 ps=49.58 $ 12.25 units, raised with the floor to win back the speed that the larger line and receiver devices cost

* Floor from the spare amplifier current of the bias generator. It keeps the
* line running at the top of vctrl and, rising with temperature, offsets the
* resistor's temperature coefficient.
XNF1 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 uA diode, the termination the other bias consumers use
XNF2 pbias ibias vss vss sky130_fd_pr__nfet_01v8 w=9.2 l=1 ad=2.668 as=2.668 pd=19.58 ps=19.58 $ 46 uA, the same share of the pull-up current as before against ff_cold and ff_hot_low running fast

* pull-up diode, the same device as each line pull-up
XPB pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 1:1 with every pull-up, its 1/gm sets the filter pole

* Filter to vdd, so the pull-up gates follow supply ripple and converter
* noise above the loop bandwidth does not reach the line.
XCF pbias vdd sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6 $ 0.5 pF, 46 MHz from vctrl to pbias with the diode and the line, delay_line bench

* wire loads
CW1 vctrl vss 20f
CW2 vtop_tap vss 2f
CW3 vtop_b vss 2f
CW4 vtop vss 2f
CW5 top_s vss 2f
CW6 ctrl_s vss 2f
CW7 top_d vss 2f
CW8 ctrl_d vss 2f
CW9 diff vss 2f
.ends line_bias
