* Clock drivers with the strength of a tap receiver output, fed through 50 ohm
.subckt clock_driver in out vdd vss
XMN1 mid in vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN2 out mid vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
C1 mid vss 2f
C2 out vss 10f
.ends clock_driver

.subckt clock_buffer raw out vdd vss
R1 raw in 50
XDRV1 in mid vdd vss clock_driver
XDRV2 mid out vdd vss clock_driver
.ends clock_buffer
