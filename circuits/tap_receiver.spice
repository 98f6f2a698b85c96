* Tap receiver, differential tap to CMOS clock at the crossing
.subckt tap_receiver inp inn out vdd vss

* input inverters
XPI1 xa inp vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.3 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ twice minimum length, a 6.7 mV threshold sigma, where the former amplifier pairs gave 24 ps sigma a spacing
XNI1 xa inp vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.3 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ half of XPI1 puts the threshold near the tap crossing
XPI2 xb inn vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.3 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ as XPI1
XNI2 xb inn vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.3 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ as XNI1

* The taps rise slowly and fall fast, so each side alone would switch late on
* one edge and early on the other. The cross-coupled pair makes every output
* edge the average of one rising and one falling input.
XPL1 xb xa vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two thirds of XPI1 in strength, couples without latching
XNL1 xb xa vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XPL1
XPL2 xa xb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ copy of XPL1
XNL2 xa xb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy of XNL1

* output driver and its balancing dummy
XPD1 out xa vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives three flip-flop pins, a nand input and 10 fF of route
XND1 out xa vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XPD1
XPD2 outb xb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ copy of XPD1 keeps xa and xb equally loaded
XND2 outb xb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ copy of XND1

* wire loads
CW1 xa vss 2f
CW2 xb vss 2f
CW3 out vss 2f
CW4 outb vss 2f
.ends tap_receiver
