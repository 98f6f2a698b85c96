* Device characteristics of the 1.8 V transistors at VDS = 0.9 V
.include corner.spice

* VDS = 0.9 V for the nfets, and |VDS| = 0.9 V for the pfets
vgs g 0 0
vds d 0 0.9

* The pfets sit with source and bulk at ground and see -VGS and -VDS, which
* the model treats exactly as a pfet with its source on the supply.
egp gp 0 g 0 -1
vdp dp 0 -0.9

* W = 1 um at each length
XN1 d g 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN2 d g 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN3 d g 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN4 d g 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP1 dp gp 0 0 sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP2 dp gp 0 0 sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP3 dp gp 0 0 sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP4 dp gp 0 0 sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
set wr_singlescale
set wr_vecnames
option numdgt=7

* Operating point of every device along the sweep
save g
foreach device xn1.msky130_fd_pr__nfet_01v8 xn2.msky130_fd_pr__nfet_01v8 xn3.msky130_fd_pr__nfet_01v8 xn4.msky130_fd_pr__nfet_01v8 xp1.msky130_fd_pr__pfet_01v8 xp2.msky130_fd_pr__pfet_01v8 xp3.msky130_fd_pr__pfet_01v8 xp4.msky130_fd_pr__pfet_01v8
  foreach quantity id gm gds cgg cgso cgdo cgbo
    save @m.{$device}[$quantity]
  end
end

dc vgs 0 1.8 0.01
wrdata devices.dat all
.endc
.end
