* Phase-frequency detector, kit flip-flops with a delayed AND reset
.subckt pfd ref fb retime en up upb dn dnb vdd vss

* phase flip-flops
XFUP fb vdd reset_b vss vss vdd vdd up_q sky130_fd_sc_hd__dfrtp_1 $ kit flip-flop, D tied high
XFDN ref vdd reset_b vss vss vdd vdd dn_q sky130_fd_sc_hd__dfrtp_1 $ kit flip-flop, D tied high

* reset path
XBOTH up_q dn_q vss vss vdd vdd both_b sky130_fd_sc_hd__nand2_1 $ with the AND gives 318 ps of reset pulse
XRESET both_b enable_q vss vss vdd vdd reset_b sky130_fd_sc_hd__and2_1 $ its two stages are the reset delay, 334 ps overlap

* enable retiming on falling retime edges
* Both retiming clocks hang on one inverter, so retime (c5) carries one flip-flop
* clock pin as every other receiver output does.
XMRN retime_b retime vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ the kit flip-flop's own clock inverter, 1.33 fF at tt as one clock pin, pfd bench
XMRP retime_b retime vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ as XMRN
XEN1 retime_b en en vss vss vdd vdd enable_d sky130_fd_sc_hd__dfrtp_1 $ first retiming stage, rising retime_b is falling c5
XEN2 retime_b enable_d en vss vss vdd vdd enable_q sky130_fd_sc_hd__dfrtp_1 $ resolves the first stage for a period, t_en 0.17 T at tt, pfd bench

* UP complement pair
XMN1 up_i up_q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ first inverter, complement skew within 3 ps
XMP1 up_i up_q vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ first inverter, complement skew within 3 ps
XMN2 up_q vdd up_t vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pass gate matches the first inverter, skew within 3 ps
XMP2 up_q vss up_t vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ pass gate matches the first inverter, skew within 3 ps
XMN3 up up_i vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ drives the pump gate pair
XMP3 up up_i vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ drives the pump gate pair
XMN4 upb up_t vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ drives the pump gate pair
XMP4 upb up_t vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ drives the pump gate pair

* DN complement pair
XMN5 dn_i dn_q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ first inverter, complement skew within 3 ps
XMP5 dn_i dn_q vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ first inverter, complement skew within 3 ps
XMN6 dn_q vdd dn_t vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pass gate matches the first inverter, skew within 3 ps
XMP6 dn_q vss dn_t vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ pass gate matches the first inverter, skew within 3 ps
XMN7 dn dn_i vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ drives the pump gate pair
XMP7 dn dn_i vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ drives the pump gate pair
XMN8 dnb dn_t vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ drives the pump gate pair
XMP8 dnb dn_t vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ drives the pump gate pair

* wire loads
CW1 up_q vss 2f
CW2 dn_q vss 2f
CW3 both_b vss 2f
CW5 reset_b vss 2f
CW6 enable_d vss 2f
CW7 enable_q vss 2f
CW16 retime_b vss 2f
CW8 up_i vss 2f
CW9 up_t vss 2f
CW10 dn_i vss 2f
CW11 dn_t vss 2f
CW12 up vss 2f
CW13 upb vss 2f
CW14 dn vss 2f
CW15 dnb vss 2f
.ends
