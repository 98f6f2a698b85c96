* Tap receiver, differential tap to CMOS clock at the crossing
.subckt tap_receiver inp inn out vdd vss

* rising-output amplifier
XPA1 psa biasa vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ self-biased tail, 78 uW a receiver on the tap_receiver bench
XPA2 biasa inp psa vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pfet pair keeps gain for crossings low in the supply, 453 ps delay on the tap_receiver bench
XPA3 oa inn psa vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XPA2
XNA1 biasa inp nsa vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ nfet pair keeps gain for crossings high in the supply, half of XPA2 to keep the tap node light
XNA2 oa inn nsa vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XNA1
XNA3 nsa biasa vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ self-biased tail, half of XPA1 for a mid-supply bias

* falling-output amplifier, a mirror image of the first
XPB1 psb biasb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of XPA1 so both edges come from rising outputs
XPB2 biasb inn psb vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ copy of XPA2
XPB3 ob inp psb vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ copy of XPA3
XNB1 biasb inn nsb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy of XNA1
XNB2 ob inp nsb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy of XNA2
XNB3 nsb biasb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ copy of XNA3

* restoring inverters
XPC1 xa oa vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ squares the amplifier edge, -7.6 ps duty distortion on the tap_receiver bench
XNC1 xa oa vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ squares the amplifier edge, tap_receiver bench
XPC2 xb ob vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ copy of XPC1
XNC2 xb ob vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy of XNC1

* Weak cross-coupled pair averages the two paths, so each output edge is set by one rising and one falling amplifier.
XPL1 xb xa vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half of XPC1, couples without latching, tap_receiver bench
XNL1 xb xa vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ couples without latching, tap_receiver bench
XPL2 xa xb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy of XPL1
XNL2 xa xb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy of XNL1

* output driver and its balancing dummy
XPD1 out xa vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives three flip-flop pins, a nand input and 2 fF, tap_receiver bench
XND1 out xa vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XPD1
XPD2 outb xb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ copy of XPD1 keeps xa and xb equally loaded
XND2 outb xb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ copy of XND1

* wire loads
CW1 psa vss 2f
CW2 nsa vss 2f
CW3 biasa vss 2f
CW4 oa vss 2f
CW5 psb vss 2f
CW6 nsb vss 2f
CW7 biasb vss 2f
CW8 ob vss 2f
CW9 xa vss 2f
CW10 xb vss 2f
CW11 out vss 2f
CW12 outb vss 2f
.ends tap_receiver
