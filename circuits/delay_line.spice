* Delay line, ten cross-coupled pseudo-NMOS stages with switched MIM bands
.subckt delay_line ip in t0p t0n t1p t1n t2p t2n t3p t3n t4p t4n t5p t5n t6p t6n t7p t7n t8p t8n vctrl band0 band1 vdd vss

* stages 0 to 8
XS0 ip in t0p t0n vctrl band0 band1 vdd vss delay_line_stage
XS1 t0p t0n t1p t1n vctrl band0 band1 vdd vss delay_line_stage
XS2 t1p t1n t2p t2n vctrl band0 band1 vdd vss delay_line_stage
XS3 t2p t2n t3p t3n vctrl band0 band1 vdd vss delay_line_stage
XS4 t3p t3n t4p t4n vctrl band0 band1 vdd vss delay_line_stage
XS5 t4p t4n t5p t5n vctrl band0 band1 vdd vss delay_line_stage
XS6 t5p t5n t6p t6n vctrl band0 band1 vdd vss delay_line_stage
XS7 t6p t6n t7p t7n vctrl band0 band1 vdd vss delay_line_stage
XS8 t7p t7n t8p t8n vctrl band0 band1 vdd vss delay_line_stage

* Stage 9 loads tap 8 like any other stage. Its outputs are not ports, so a
* gate load equal to one tap_receiver input stands in for the receiver there.
XS9 t8p t8n t9p t9n vctrl band0 band1 vdd vss delay_line_stage
XGP1 vdd t9p vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ gate area of the two 0.84 um pfets one tap_receiver input drives
XGN1 vss t9p vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate area of the two 0.42 um nfets one tap_receiver input drives
XGP2 vdd t9n vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as XGP1 on the other side
XGN2 vss t9n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XGN1 on the other side

* wire loads
CW1 vctrl vss 20f
CW2 band0 vss 20f
CW3 band1 vss 20f
.ends delay_line

* One stage, two pseudo-NMOS inverters with a half-strength cross-coupled pair.
* yp follows ap, so the stage does not invert.
.subckt delay_line_stage ap an yp yn vctrl band0 band1 vdd vss

* pull-downs
XN1 yp an vss vss sky130_fd_pr__nfet_01v8 w=0.74 l=0.15 ad=0.2146 as=0.2146 pd=2.06 ps=2.06 $ pulls VOL well under the next stage threshold, minimum length keeps the line at 2.94 mW, line bench
XN2 yn ap vss vss sky130_fd_pr__nfet_01v8 w=0.74 l=0.15 ad=0.2146 as=0.2146 pd=2.06 ps=2.06 $ as XN1

* fixed weak pull-ups
XF1 yp vss vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sets the slow end, 2738 ps in band 0 at vctrl 1.05 V, twice minimum length for flicker noise, line bench
XF2 yn vss vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XF1

* Minimum length on the tuning pfets because at twice minimum their threshold of 0.93 V
* leaves them off over the upper half of the vctrl window.
XC1 yp vctrl vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ delay ratio 2.2 from vctrl 0.55 to 1.05 V, 790 MHz fast end, lock at 0.82 V in band 1, line bench
XC2 yn vctrl vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XC1

* cross-coupled pair
XX1 yp yn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about half of XN1, keeps the sides complementary without latching
XX2 yn yp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XX1

* band capacitors
XMP0 yp bp0 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8 $ 7.6 fF step, band 1 to band 0 delay ratio 1.25 at vctrl 0.55 V, line bench
XMP1 yp bp1 sky130_fd_pr__cap_mim_m3_1 w=3.75 l=1.8 $ 15.2 fF, twice XMP0
XMN0 yn bn0 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8 $ as XMP0
XMN1 yn bn1 sky130_fd_pr__cap_mim_m3_1 w=3.75 l=1.8 $ as XMP1
XSP0 bp0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ about 2 kohm on, 15 ps with XMP0 against a 158 ps fastest stage
XSP1 bp1 band1 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice XSP0 for twice the capacitor
XSN0 bn0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XSP0
XSN1 bn1 band1 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as XSP1

* wire loads
CW1 yp vss 10f
CW2 yn vss 10f
CW3 bp0 vss 2f
CW4 bp1 vss 2f
CW5 bn0 vss 2f
CW6 bn1 vss 2f
.ends delay_line_stage
