* Reference enable, one retimer on refc shared by the nine output gates
.subckt reference_enable ref en_ref los backstop ref_on vdd vss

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

* Output driver. ref_on must reach all nine NANDs while refc is still low,
* because each NAND's ref input rises again half a period after the retiming edge.
XMN6 held_b held vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ skewed for a falling held, the slower edge of q
XMP6 held_b held vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=4 ps=4 $ skewed for a falling held, the slower edge of q
XMN7 ref_on held_b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ nine NAND inputs and the route, skewed so ref_on falls fast
XMP7 ref_on held_b vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ rising ref_on has 0.3 ns more slack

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
.ends
