* Output gate, retimed enables into a balanced NAND-NAND, reference delayed behind clear
.subckt output_gate tap ref en_tap en_ref clear out vdd vss

* clear inverter
XMN1 reset_b clear vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reset_b falls 70 ps after clear at ss_hot with both NANDs on it
XMP1 reset_b clear vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, leaving clear is not timed

* enable retiming on falling edges
XFT tap en_tap reset_b vss vss vdd vdd tap_on sky130_fd_sc_hd__dfrtn_1
XFR ref_late en_ref reset_b vss vss vdd vdd ref_on sky130_fd_sc_hd__dfrtn_1

* tap NAND, clock on the top device, clear at the bottom as in the reference NAND
XMN2 tap_b tap tap_x vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ tap pin 6.8 fF with the flip-flop, output_gate bench
XMN3 tap_x tap_on tap_w vss sky130_fd_pr__nfet_01v8 w=2.3 l=0.15 ad=0.667 as=0.667 pd=5.18 ps=5.18 $ series three, gate skew 4.3 ps as with two, output_gate bench
XMN15 tap_w reset_b vss vss sky130_fd_pr__nfet_01v8 w=2.3 l=0.15 ad=0.667 as=0.667 pd=5.18 ps=5.18 $ series three, gate skew 4.3 ps as with two, output_gate bench
XMP2 tap_b tap vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ tap pin 6.8 fF with the flip-flop, output_gate bench
XMP3 tap_b tap_on vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ pull-up as XMP2, output_gate bench
XMP15 tap_b reset_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ clear to gate fall 280 ps at ss_hot, 526 ps through the flip-flop

* Reference delay, stopped unless en_ref or ref_on is high. The 0.8 ns lets a
* los raised against a returning edge close the NAND before that edge arrives.
* Six equal stacked stages keep the rise and fall delays equal at every corner.
XMN8 ref_gated ref ref_y vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 3.6 fF ref pin, output_gate bench
XMN9 ref_y en_ref vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ enable pair, as wide as XMN8 so the stack does not slow the ref edge
XMN10 ref_y ref_on vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ enable pair, as XMN9
XMP8 ref_gated ref vdd vdd sky130_fd_pr__pfet_01v8 w=1.32 l=0.15 ad=0.3828 as=0.3828 pd=3.22 ps=3.22 $ input threshold near vdd/2 against the slow refc edges, bypass duty within 10 ps, output_gate bench
XMP9 ref_gated en_ref ref_z vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ enable pair, switches only with en_ref and ref_on
XMP10 ref_z ref_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ enable pair, switches only with en_ref and ref_on
XMND1A ref_delay1 ref_gated ref_delay1_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ two in series, about 115 ps a stage at tt with the wire loads
XMND1B ref_delay1_n ref_gated vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ series pair
XMPD1A ref_delay1 ref_gated ref_delay1_p vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ balances the nfet stack, rise and fall within 7 ps over six stages
XMPD1B ref_delay1_p ref_gated vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ series pair
XMND2A ref_delay2 ref_delay1 ref_delay2_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMND1A
XMND2B ref_delay2_n ref_delay1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMND1B
XMPD2A ref_delay2 ref_delay1 ref_delay2_p vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ as XMPD1A
XMPD2B ref_delay2_p ref_delay1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ as XMPD1B
XMND3A ref_delay3 ref_delay2 ref_delay3_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMND1A
XMND3B ref_delay3_n ref_delay2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMND1B
XMPD3A ref_delay3 ref_delay2 ref_delay3_p vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ as XMPD1A
XMPD3B ref_delay3_p ref_delay2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ as XMPD1B
XMND4A ref_delay4 ref_delay3 ref_delay4_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMND1A
XMND4B ref_delay4_n ref_delay3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMND1B
XMPD4A ref_delay4 ref_delay3 ref_delay4_p vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ as XMPD1A
XMPD4B ref_delay4_p ref_delay3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ as XMPD1B
XMND5A ref_delay5 ref_delay4 ref_delay5_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMND1A
XMND5B ref_delay5_n ref_delay4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMND1B
XMPD5A ref_delay5 ref_delay4 ref_delay5_p vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ as XMPD1A
XMPD5B ref_delay5_p ref_delay4 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ as XMPD1B
XMND6A ref_delay6 ref_delay5 ref_delay6_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMND1A
XMND6B ref_delay6_n ref_delay5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMND1B
XMPD6A ref_delay6 ref_delay5 ref_delay6_p vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ as XMPD1A
XMPD6B ref_delay6_p ref_delay5 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ as XMPD1B
XMN13 ref_late ref_delay6 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ sharp edge into the NAND and the flip-flop clock
XMP13 ref_late ref_delay6 vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ sharp edge into the NAND and the flip-flop clock

* reference NAND, clear at the bottom so it closes without the flip-flop
XMN4 ref_b ref_late ref_x vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ series three, bypass duty distortion 1.6 ps, output_gate bench
XMN5 ref_x ref_on ref_w vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ series three, bypass duty distortion 1.6 ps, output_gate bench
XMN14 ref_w reset_b vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ series three, bypass duty distortion 1.6 ps, output_gate bench
XMP4 ref_b ref_late vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ pull-up as the tap NAND, output_gate bench
XMP5 ref_b ref_on vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ pull-up as the tap NAND, output_gate bench
XMP14 ref_b reset_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ clear lifts ref_b without the 165 ps flip-flop reset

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
CW15 ref_gated vss 2f
CW16 ref_y vss 2f
CW17 ref_z vss 2f
CW20 ref_late vss 2f
CW21 ref_w vss 2f
CW22 tap_w vss 2f
CW23 ref_delay1 vss 2f
CW24 ref_delay1_n vss 2f
CW25 ref_delay1_p vss 2f
CW26 ref_delay2 vss 2f
CW27 ref_delay2_n vss 2f
CW28 ref_delay2_p vss 2f
CW29 ref_delay3 vss 2f
CW30 ref_delay3_n vss 2f
CW31 ref_delay3_p vss 2f
CW32 ref_delay4 vss 2f
CW33 ref_delay4_n vss 2f
CW34 ref_delay4_p vss 2f
CW35 ref_delay5 vss 2f
CW36 ref_delay5_n vss 2f
CW37 ref_delay5_p vss 2f
CW38 ref_delay6 vss 2f
CW39 ref_delay6_n vss 2f
CW40 ref_delay6_p vss 2f
.ends
