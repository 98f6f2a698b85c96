* Divide-by-eight, three TSPC toggle stages and an output buffer
.subckt divide_by_8 clk q vdd vss

* stage 1
XMP11 x1 div1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pull-up, toggles at 500 MHz in, divide_by_8 bench
XMP12 a1 clk x1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pull-up, toggles at 500 MHz in, divide_by_8 bench
XMN11 a1 div1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, first latch only holds a level
XMP13 b1 clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge within half of a 2 ns period
XMN12 b1 a1 y1 vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ evaluate within half of a 2 ns period
XMN13 y1 clk vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ evaluate within half of a 2 ns period
XMP14 div1 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ drives the next stage clock, duty 49.5% at 500 MHz
XMN14 div1 b1 z1 vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ drives the next stage clock, duty 49.5% at 500 MHz
XMN15 z1 clk vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ drives the next stage clock, duty 49.5% at 500 MHz

* stage 2
XMP21 x2 div2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pull-up, toggles at 500 MHz in, divide_by_8 bench
XMP22 a2 div1 x2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pull-up, toggles at 500 MHz in, divide_by_8 bench
XMN21 a2 div2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, first latch only holds a level
XMP23 b2 div1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge within half of a 2 ns period
XMN22 b2 a2 y2 vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ evaluate within half of a 2 ns period
XMN23 y2 div1 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ evaluate within half of a 2 ns period
XMP24 div2 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ drives the next stage clock, duty 49.5% at 500 MHz
XMN24 div2 b2 z2 vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ drives the next stage clock, duty 49.5% at 500 MHz
XMN25 z2 div1 vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ drives the next stage clock, duty 49.5% at 500 MHz

* stage 3
XMP31 x3 div3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pull-up, toggles at 500 MHz in, divide_by_8 bench
XMP32 a3 div2 x3 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pull-up, toggles at 500 MHz in, divide_by_8 bench
XMN31 a3 div3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, first latch only holds a level
XMP33 b3 div2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge within half of a 2 ns period
XMN32 b3 a3 y3 vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ evaluate within half of a 2 ns period
XMN33 y3 div2 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ evaluate within half of a 2 ns period
XMP34 div3 b3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ drives the next stage clock, duty 49.5% at 500 MHz
XMN34 div3 b3 z3 vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ drives the next stage clock, duty 49.5% at 500 MHz
XMN35 z3 div2 vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ drives the next stage clock, duty 49.5% at 500 MHz

* output buffer
XMN41 qmid div3 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ minimum load on the last stage
XMP41 qmid div3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ minimum load on the last stage
XMN42 q qmid vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ clk_div8 to the logic clock pin
XMP42 q qmid vdd vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ clk_div8 to the logic clock pin

* wire loads
CW1 clk vss 2f
CW2 x1 vss 2f
CW3 a1 vss 2f
CW4 b1 vss 2f
CW5 y1 vss 2f
CW6 z1 vss 2f
CW7 div1 vss 2f
CW8 x2 vss 2f
CW9 a2 vss 2f
CW10 b2 vss 2f
CW11 y2 vss 2f
CW12 z2 vss 2f
CW13 div2 vss 2f
CW14 x3 vss 2f
CW15 a3 vss 2f
CW16 b3 vss 2f
CW17 y3 vss 2f
CW18 z3 vss 2f
CW19 div3 vss 2f
CW20 qmid vss 2f
CW21 q vss 2f
.ends
