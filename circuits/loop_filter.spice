* Loop filter, one MIM capacitor with a preset gate to vmid
.subckt loop_filter vctrl vmid preset vdd vss

* C = Kdl*Icp*fref/(2*pi*f_bw) for 10 MHz, with Kdl = 2.66 ns/V measured at the
* 400 MHz lock point (line bench, band 1 as the search picks it, tt) and Icp = 20 uA.
* The matched line reads 2.42 ns/V there, which gives 9.0 MHz, so C was kept.
XC1 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=12.9 l=12.9 $ 0.34 pF for 9 to 10 MHz loop bandwidth at tt

* preset gate
XMN1 preset_b preset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static gate drive
XMP1 preset_b preset vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static gate drive
XMN2 vctrl preset vmid vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt: the regular nfet left 71 mV after 39 ns at ss, -40 C, 1.71 V
XMP2 vctrl preset_b vmid vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt: keeps the pull from vdd on at ss, -40 C, 1.71 V (4.9 ns to 5 mV there)

* wire loads
CW1 preset_b vss 2f
.ends
