* Output buffer, two tapered inverters into 100 fF
.subckt output_buffer in out vdd vss
XMN1 mid in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ chain delay 150 ps, output_buffer bench
XMP1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=2.65 l=0.15 ad=0.7685 as=0.7685 pd=5.88 ps=5.88 $ 3 ps duty distortion alone, 8 ps behind the gate
XMN2 out mid vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 94 ps fall into 100 fF at tt, output_buffer bench; at 4 um the eight buffers drew 0.08 mW more (power split bench)
XMP2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=8.25 l=0.15 ad=2.3925 as=2.3925 pd=17.08 ps=17.08 $ 103 ps rise into 100 fF at tt, output_buffer bench, as XMN2

* wire loads
CW1 in vss 2f
CW2 mid vss 2f
CW3 out vss 2f
.ends
