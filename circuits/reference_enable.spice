* Reference enable and gated reference, shared by the nine output gates
.subckt reference_enable ref en_ref los backstop ref_b vdd vss

* enable closed by los
XMN1 en_ref_b en_ref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, sampled a period later
XMP1 en_ref_b en_ref vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ minimum, sampled a period later
XMN2 ref_want en_ref_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, sampled a period later
XMN3 ref_want los vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, sampled a period later
XMP2 ref_want en_ref_b ref_want_p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, twice the minimum
XMP3 ref_want_p los vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, twice the minimum

* Backstop clear, only while refc is high. Both stages clear, so ref_on stays
* low until the retimed enable opens it again on a later falling edge.
XMN4 clear_b backstop clear_x vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, clear is not timed
XMN5 clear_x ref vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, clear is not timed
XMP4 clear_b backstop vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ minimum
XMP5 clear_b ref vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ minimum

* Two-stage retiming on falling edges of refc. The flip-flops and the clear
* take refc without a clock buffer, because a buffer cost 137 ps at tt and
* ref_on has none to spare at 500 MHz and ss.
Xfirst ref_want ref clear_b sampled vdd vss regenerative_flop
Xsecond sampled ref clear_b held vdd vss regenerative_flop

* ref_on must reach the NAND while refc is still low, because ref_clock
* rises again half a period after the retiming edge.
XMN6 held_b held vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ skewed for a falling held, the slower edge of q
XMP6 held_b held vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=4 ps=4 $ skewed for a falling held, the slower edge of q
XMN7 ref_on held_b vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ one NAND input, skewed so ref_on falls fast
XMP7 ref_on held_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ rising ref_on has more slack

* reference buffer
XMN9 ref_clock_b ref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMP9 ref_clock_b ref vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ puts the threshold near vdd/2 against the slow refc edges
XMN10 ref_clock ref_clock_b vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ drives the NAND's clock input
XMP10 ref_clock ref_clock_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ as XMN10

* Reference NAND, clock on the top device. The reference is gated here once,
* so in locked mode nothing after the NAND switches.
XMN11 ref_nand ref_clock ref_x vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ as the gates' tap NAND
XMN12 ref_x ref_on vss vss sky130_fd_pr__nfet_01v8 w=2.3 l=0.15 ad=0.667 as=0.667 pd=5.18 ps=5.18 $ stronger than the tap NAND's lower nfet, sets the bypass duty with XMP9
XMP11 ref_nand ref_clock vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ as the gates' tap NAND
XMP12 ref_nand ref_on vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ as XMP11

* Driver of ref_b into the nine gates' output NANDs, about 70 fF with the route
XMN13 ref_nand_b ref_nand vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ fan-out of four into XMN14 and XMP14
XMP13 ref_nand_b ref_nand vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.7 ps=4.7 $ as XMN13
XMN14 ref_b ref_nand_b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ nine output NAND inputs and the route
XMP14 ref_b ref_nand_b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as XMN14

* wire loads
CW1 ref vss 2f
CW2 en_ref vss 2f
CW3 los vss 2f
CW4 backstop vss 2f
CW5 en_ref_b vss 2f
CW6 ref_want vss 2f
CW7 ref_want_p vss 2f
CW8 clear_b vss 2f
CW9 clear_x vss 2f
CW10 sampled vss 2f
CW11 held vss 2f
CW12 held_b vss 2f
CW13 ref_on vss 2f
CW14 ref_clock_b vss 2f
CW15 ref_clock vss 2f
CW16 ref_x vss 2f
CW17 ref_nand vss 2f
CW18 ref_nand_b vss 2f
CW19 ref_b vss 2f
.ends
