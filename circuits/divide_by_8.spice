* Divide-by-eight, a ripple counter of three kit flip-flops and an output buffer
.subckt divide_by_8 clk q vdd vss

* Static flip-flops: the earlier TSPC stages lost their dynamic nodes to leakage
* at ff, 125 C, 1.71 V and divided by four at 250 MHz. Any power-up state counts.
XFF1 clk q1n vss vss vdd vdd q1 q1n sky130_fd_sc_hd__dfxbp_1 $ toggles at 500 MHz with margin at ss, 1.71 V, 125 C
XFF2 q1n q2n vss vss vdd vdd q2 q2n sky130_fd_sc_hd__dfxbp_1 $ ripple stage, clocked on the rise of q1n
XFF3 q2n q3n vss vss vdd vdd q3 q3n sky130_fd_sc_hd__dfxbp_1 $ ripple stage, clocked on the rise of q2n

* output buffer
XMN41 qmid q3 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ minimum load on the last stage
XMP41 qmid q3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ minimum load on the last stage
XMN42 q qmid vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ clk_div8 to the logic clock pin
XMP42 q qmid vdd vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ clk_div8 to the logic clock pin

* wire loads
CW1 clk vss 2f
CW2 q1 vss 2f
CW3 q1n vss 2f
CW4 q2 vss 2f
CW5 q2n vss 2f
CW6 q3 vss 2f
CW7 q3n vss 2f
CW8 qmid vss 2f
CW9 q vss 2f
.ends
