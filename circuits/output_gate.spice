* Output gate, tap enable retimed on the tap's own falling edges into a NAND-NAND with the shared gated reference
.subckt output_gate tap ref_b en_tap los backstop out vdd vss

* tap enable closed by los
XMN1 en_tap_b en_tap vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, sampled a period later
XMP1 en_tap_b en_tap vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ minimum, sampled a period later
XMN2 tap_want en_tap_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, sampled a period later
XMN3 tap_want los vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, sampled a period later
XMP2 tap_want en_tap_b tap_want_p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, twice the minimum
XMP3 tap_want_p los vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, twice the minimum

* Backstop clear, only while the tap is high. Both stages clear, so the path
* stays closed until its retimed enable opens it again. A returning
* falling edge that races the clear leaves the output low either way, and a
* part-cleared second stage has the low half period to settle.
XMN11 tap_clear_b backstop tap_clear_x vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, clear is not timed
XMN12 tap_clear_x tap vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, clear is not timed
XMP11 tap_clear_b backstop vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ minimum
XMP12 tap_clear_b tap vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ minimum

* Two-stage retiming on falling edges, so tap_on moves only while the tap is
* low and the first stage has a whole period to resolve. The reference path is
* retimed and gated once for all gates in reference_enable, which drives ref_b.
* The flip-flops and the backstop clear take the tap itself, with no clock
* buffer, because a buffer's two nodes switch about 15 fF a period in every
* gate. The tap pin is 10.44 fF with its wire at tt (output_gate bench).
Xtap_first tap_want tap tap_clear_b tap_sampled vdd vss regenerative_flop
Xtap_second tap_sampled tap tap_clear_b tap_on vdd vss regenerative_flop

* Tap NAND, clock on the top device.
XMN15 tap_b tap tap_x vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ as in the former gate
XMN16 tap_x tap_on vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ narrow so rising and falling tap edges cross the gate alike, path distortion 0.6 ps at tt
XMP15 tap_b tap vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ as in the former gate
XMP16 tap_b tap_on vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ pull-up as XMP15

* output NAND
XMN19 out tap_b out_x vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 37 ps fall at the buffer input, output_gate bench
XMN20 out_x ref_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 37 ps fall at the buffer input, output_gate bench
XMP19 out tap_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ 43 ps rise at the buffer input, output_gate bench
XMP20 out ref_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ 43 ps rise at the buffer input, output_gate bench

* wire loads
CW1 tap vss 2f
CW3 en_tap vss 2f
CW4 los vss 2f
CW5 backstop vss 2f
CW6 en_tap_b vss 2f
CW7 tap_want vss 2f
CW8 tap_want_p vss 2f
CW13 tap_clear_b vss 2f
CW14 tap_clear_x vss 2f
CW15 tap_sampled vss 2f
CW16 tap_on vss 2f
CW18 tap_b vss 2f
CW19 ref_b vss 2f
CW20 tap_x vss 2f
CW22 out_x vss 2f
CW23 out vss 2f
.ends
