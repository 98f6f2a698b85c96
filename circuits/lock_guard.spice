* Lock guard, five kit flip-flops sampling the middle taps on c0
.subckt lock_guard clk t1 t2 t3 t5 t6 q1 q2 q3 q5 q6 vdd vss

* Only the rising c0 edge samples, so both inverters are skewed to make that
* edge fast. Its delay centres the kit flip-flop aperture between c3 and c5.
XMN1 clk_b clk vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ fast c0 rise, buffer 49.0 ps against 54.2 ps target at tt, lock_guard bench
XMP1 clk_b clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, the falling c0 edge samples nothing
XMN2 sample clk_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, the falling clock edge samples nothing
XMP2 sample clk_b vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98 $ five clock pins, margins 290 and 293 ps at tt, lock_guard bench

* samplers
XF1 sample t1 vss vss vdd vdd q1 sky130_fd_sc_hd__dfxtp_1
XF2 sample t2 vss vss vdd vdd q2 sky130_fd_sc_hd__dfxtp_1
XF3 sample t3 vss vss vdd vdd q3 sky130_fd_sc_hd__dfxtp_1
XF5 sample t5 vss vss vdd vdd q5 sky130_fd_sc_hd__dfxtp_1
XF6 sample t6 vss vss vdd vdd q6 sky130_fd_sc_hd__dfxtp_1

* wire loads
* clk and t1 to t6 take theirs from the core's tap routes, so a real guard pin
* loads its tap exactly as the core's dummy pins load c4, c7 and c8.
CW2 clk_b vss 2f
CW3 sample vss 2f
CW9 q1 vss 2f
CW10 q2 vss 2f
CW11 q3 vss 2f
CW12 q5 vss 2f
CW13 q6 vss 2f
.ends
