* Reference receiver, clock buffer and complementary drive for stage 0
.subckt reference_receiver ref refc ip in vdd vss

* input inverter
XP1 refb ref vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ threshold near vdd/2 with XN1, 3.5 ps refc duty distortion on the reference_receiver bench
XN1 refb ref vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XP1

* refc driver
XP2 refc refb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives 10 fF wire and the detector and divider inputs, 105 ps delay on the reference_receiver bench
XN2 refc refb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XP2

* true path, three inverters
XP3 pa refb vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ delay matched by the pass gate XP4 XN4, 1.9 ps ip to in skew on the reference_receiver bench
XN3 pa refb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XP3
XP5 pb pa vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ same as XP6 so both paths end alike, reference_receiver bench
XN5 pb pa vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XP5
XP7 ip pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ w=1 balances ip and in duty distortion at 9.8 and 8.0 ps, reference_receiver bench
XN7 ip pb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XP7

* complement path, pass gate and two inverters
XP4 na vss refb vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ always-on pass gate stands in for XP3 XN3, ip to in skew on the reference_receiver bench
XN4 na vdd refb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XP4
XP6 nb na vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ same as XP5
XN6 nb na vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XP6
XP8 in nb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as XP7
XN8 in nb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XP8

* Weak cross-coupled inverters between pb and nb pull the two paths onto one edge time.
XP9 nb pb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two thirds of XP5, aligns pb and nb without latching, reference_receiver bench
XN9 nb pb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XP9
XP10 pb nb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XP9
XN10 pb nb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XP9

* wire loads
CW1 refb vss 2f
CW2 refc vss 10f
CW3 pa vss 2f
CW4 pb vss 2f
CW5 na vss 2f
CW6 nb vss 2f
CW7 ip vss 2f
CW8 in vss 2f
.ends reference_receiver
