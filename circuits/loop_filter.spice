* Loop filter, one MIM capacitor with a preset gate to vmid
.subckt loop_filter vctrl vmid preset vdd vss

* C = Kdl*Icp*fref/(2*pi*f_bw) for 10 MHz, with Kdl = 4.24 ns/V measured at the
* 400 MHz lock point (delay_line bench, band 1, tt) and Icp = 20 uA
XC1 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=16.2 l=16.2 $ 0.54 pF for 10 MHz loop bandwidth at tt

* preset gate
XMN1 preset_b preset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static gate drive
XMP1 preset_b preset vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static gate drive
XMN2 vctrl preset vmid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ preset settles to 5 mV in 5.4 ns from 0 V
XMP2 vctrl preset_b vmid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ preset settles to 5 mV in 8.9 ns from vdd

* wire loads
CW1 preset_b vss 2f
.ends
