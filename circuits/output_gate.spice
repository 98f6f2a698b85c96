* Output gate, retimed enables into a balanced NAND-NAND
.subckt output_gate tap ref en_tap en_ref clear out vdd vss

* clear inverter
XMN1 reset_b clear vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, clear is a level
XMP1 reset_b clear vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, clear is a level

* enable retiming on falling edges
XFT tap en_tap reset_b vss vss vdd vdd tap_on sky130_fd_sc_hd__dfrtn_1
XFR ref en_ref reset_b vss vss vdd vdd ref_on sky130_fd_sc_hd__dfrtn_1

* tap NAND, clock on the top device
XMN2 tap_b tap tap_x vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ series pair, gate rise 100 ps fall 104 ps, output_gate bench
XMN3 tap_x tap_on vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ series pair, gate rise 100 ps fall 104 ps, output_gate bench
XMP2 tap_b tap vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ tap pin 6.8 fF with the flip-flop, output_gate bench
XMP3 tap_b tap_on vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ tap pin 6.8 fF with the flip-flop, output_gate bench

* reference NAND
XMN4 ref_b ref ref_x vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ series pair, gate rise 100 ps fall 104 ps, output_gate bench
XMN5 ref_x ref_on vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ series pair, gate rise 100 ps fall 104 ps, output_gate bench
XMP4 ref_b ref vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ tap pin 6.8 fF with the flip-flop, output_gate bench
XMP5 ref_b ref_on vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ tap pin 6.8 fF with the flip-flop, output_gate bench

* output NAND
XMN6 out tap_b out_x vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 37 ps fall at the buffer input, output_gate bench
XMN7 out_x ref_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 37 ps fall at the buffer input, output_gate bench
XMP6 out tap_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ 43 ps rise at the buffer input, output_gate bench
XMP7 out ref_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ 43 ps rise at the buffer input, output_gate bench

* wire loads
CW1 tap vss 2f
CW2 ref vss 2f
CW3 en_tap vss 2f
CW4 en_ref vss 2f
CW5 clear vss 2f
CW6 reset_b vss 2f
CW7 tap_on vss 2f
CW8 ref_on vss 2f
CW9 tap_b vss 2f
CW10 tap_x vss 2f
CW11 ref_b vss 2f
CW12 ref_x vss 2f
CW13 out_x vss 2f
CW14 out vss 2f
.ends
