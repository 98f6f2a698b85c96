* Delay line, eleven cross-coupled pseudo-NMOS stages with switched MIM bands
.subckt delay_line ip in t0p t0n t1p t1n t2p t2n t3p t3n t4p t4n t5p t5n t6p t6n t7p t7n t8p t8n pbias band0 band1 vdd vss

* The leading stage turns the reference receiver's CMOS edges into line edges,
* so stage 0 is driven as every other stage is. It is a half-size stage with
* half of a receiver's input pfets as a stand-in, so that lp and ln carry
* about half of a tap's charge at half of its current.
XSL ip in lp ln pbias band0 band1 vdd vss delay_line_leading_stage
XLP1 vdd lp vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.3 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ half of XPI1 of tap_receiver
XLN1 vss lp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ kit minimum, because stage 0's full-size XN2 already gives lp more than half of a tap's nfet gate load
XLP2 vdd ln vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.3 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ as XLP1 on the other side
XLN2 vss ln vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XLN1 on the other side

* stages 0 to 8
XS0 lp ln t0p t0n pbias band0 band1 vdd vss delay_line_stage
XS1 t0p t0n t1p t1n pbias band0 band1 vdd vss delay_line_stage
XS2 t1p t1n t2p t2n pbias band0 band1 vdd vss delay_line_stage
XS3 t2p t2n t3p t3n pbias band0 band1 vdd vss delay_line_stage
XS4 t3p t3n t4p t4n pbias band0 band1 vdd vss delay_line_stage
XS5 t4p t4n t5p t5n pbias band0 band1 vdd vss delay_line_stage
XS6 t5p t5n t6p t6n pbias band0 band1 vdd vss delay_line_stage
XS7 t6p t6n t7p t7n pbias band0 band1 vdd vss delay_line_stage
XS8 t7p t7n t8p t8n pbias band0 band1 vdd vss delay_line_stage

* Stage 9 loads tap 8 like any other stage. It is a half-current copy of a
* line stage, and its outputs carry half of one tap_receiver input inverter
* in place of the receiver.
XS9 t8p t8n t9p t9n pbias band0 band1 vdd vss delay_line_dummy_stage
XGP1 vdd t9p vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.3 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ half of XPI1 of tap_receiver
XGN1 vss t9p vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.3 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ half of XNI1 of tap_receiver
XGP2 vdd t9n vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.3 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ as XGP1 on the other side
XGN2 vss t9n vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.3 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ as XGN1 on the other side

* wire loads
CW1 pbias vss 20f
CW2 band0 vss 20f
CW3 band1 vss 20f
.ends delay_line

* One stage, two pseudo-NMOS inverters with a half-strength cross-coupled pair.
* yp follows ap, so the stage does not invert.
.subckt delay_line_stage ap an yp yn pbias band0 band1 vdd vss

* pull-downs
XN1 yp an vss vss sky130_fd_pr__nfet_01v8 w=1.48 l=0.3 ad=0.4292 as=0.4292 pd=3.54 ps=3.54 $ 4x the area of 0.74/0.15, whose mismatch alone moved a spacing by 11 ps sigma
XN2 yn ap vss vss sky130_fd_pr__nfet_01v8 w=1.48 l=0.3 ad=0.4292 as=0.4292 pd=3.54 ps=3.54 $ as XN1

* pull-ups, mirrors of the line_bias diode
XP1 yp pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ lvt and 3 um keep the line_bias sink out of triode at vin_low and ss_hot with the raised current
XP2 yn pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as XP1

* cross-coupled pair
XX1 yp yn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ about half of XN1, keeps the sides complementary without latching, 4x the area of 0.42/0.15, which gave 14 ps sigma a spacing
XX2 yn yp vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XX1

* band capacitors
XMP0 yp bp0 sky130_fd_pr__cap_mim_m3_1 w=2.41 l=2.41 $ 13.1 fF at tt, grown with XMP1 for the heavier matched tap node so that band 3 keeps 250 MHz at ff_cold
XMP1 yp bp1 sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7 $ 29.7 fF, 2.3 times XMP0 so that bands 1 and 2 step like bands 0 and 1
XMN0 yn bn0 sky130_fd_pr__cap_mim_m3_1 w=2.41 l=2.41 $ as XMP0
XMN1 yn bn1 sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7 $ as XMP1
XSP0 bp0 band0 vss vss sky130_fd_pr__nfet_01v8 w=1.13 l=0.15 ad=0.3277 as=0.3277 pd=2.84 ps=2.84 $ about 1.5 kohm on, 20 ps with XMP0 against a 183 ps fastest stage
XSP1 bp1 band1 vss vss sky130_fd_pr__nfet_01v8 w=2.57 l=0.15 ad=0.7453 as=0.7453 pd=5.72 ps=5.72 $ 2.3 times XSP0 for 2.3 times the capacitor
XSN0 bn0 band0 vss vss sky130_fd_pr__nfet_01v8 w=1.13 l=0.15 ad=0.3277 as=0.3277 pd=2.84 ps=2.84 $ as XSP0
XSN1 bn1 band1 vss vss sky130_fd_pr__nfet_01v8 w=2.57 l=0.15 ad=0.7453 as=0.7453 pd=5.72 ps=5.72 $ as XSP1

* wire loads
CW1 yp vss 10f
CW2 yn vss 10f
CW3 bp0 vss 2f
CW4 bp1 vss 2f
CW5 bn0 vss 2f
CW6 bn1 vss 2f
.ends delay_line_stage

* Stage 9 at about half a line stage's current. The pull-downs keep a line
* stage's size, since they are tap 8's load, and all else is halved but the
* pull-ups' width. Each output edge couples charge onto pbias through its
* pull-up's gate-drain overlap, so the pull-ups keep a line stage's width at
* twice its length (at 1.5/0.35 spacing 3 moved by 0.24 ps). Names and order
* follow delay_line_stage, so that the kit's mismatch draws land on the same
* devices.
.subckt delay_line_dummy_stage ap an yp yn pbias band0 band1 vdd vss

* pull-downs
XN1 yp an vss vss sky130_fd_pr__nfet_01v8 w=1.48 l=0.3 ad=0.4292 as=0.4292 pd=3.54 ps=3.54 $ the same as a line stage's, it is tap 8's load
XN2 yn ap vss vss sky130_fd_pr__nfet_01v8 w=1.48 l=0.3 ad=0.4292 as=0.4292 pd=3.54 ps=3.54 $ as XN1

* pull-ups, mirrors of the line_bias diode
XP1 yp pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.7 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ about half of a line pull-up's current, and its full width so that the output edges couple the same charge onto pbias
XP2 yn pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.7 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as XP1

* cross-coupled pair
XX1 yp yn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half of a line stage's XX1
XX2 yn yp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XX1

* band capacitors
XMP0 yp bp0 sky130_fd_pr__cap_mim_m3_1 w=1.66 l=1.66 $ 6.55 fF at tt, half of a line stage's XMP0
XMP1 yp bp1 sky130_fd_pr__cap_mim_m3_1 w=2.58 l=2.58 $ 14.9 fF, half of a line stage's XMP1
XMN0 yn bn0 sky130_fd_pr__cap_mim_m3_1 w=1.66 l=1.66 $ as XMP0
XMN1 yn bn1 sky130_fd_pr__cap_mim_m3_1 w=2.58 l=2.58 $ as XMP1
XSP0 bp0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.565 l=0.15 ad=0.1639 as=0.1639 pd=1.71 ps=1.71 $ half of a line stage's XSP0, the same time constant with XMP0
XSP1 bp1 band1 vss vss sky130_fd_pr__nfet_01v8 w=1.285 l=0.15 ad=0.3727 as=0.3727 pd=3.15 ps=3.15 $ half of a line stage's XSP1
XSN0 bn0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.565 l=0.15 ad=0.1639 as=0.1639 pd=1.71 ps=1.71 $ as XSP0
XSN1 bn1 band1 vss vss sky130_fd_pr__nfet_01v8 w=1.285 l=0.15 ad=0.3727 as=0.3727 pd=3.15 ps=3.15 $ as XSP1

* wire loads, half of a line stage's
CW1 yp vss 5f
CW2 yn vss 5f
CW3 bp0 vss 1f
CW4 bp1 vss 1f
CW5 bn0 vss 1f
CW6 bn1 vss 1f
.ends delay_line_dummy_stage

* The leading stage, delay_line_stage at half its widths, capacitors and wire,
* with the same devices in the same order.
.subckt delay_line_leading_stage ap an yp yn pbias band0 band1 vdd vss

* pull-downs
XN1 yp an vss vss sky130_fd_pr__nfet_01v8 w=0.74 l=0.3 ad=0.2146 as=0.2146 pd=2.06 ps=2.06 $ half of the stage's XN1
XN2 yn ap vss vss sky130_fd_pr__nfet_01v8 w=0.74 l=0.3 ad=0.2146 as=0.2146 pd=2.06 ps=2.06 $ as XN1

* pull-ups, mirrors of the line_bias diode
XP1 yp pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ half of a line pull-up, the same length so that it copies the diode at half the current
XP2 yn pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as XP1

* cross-coupled pair
XX1 yp yn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half of the stage's pair, at the kit's minimum width
XX2 yn yp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XX1

* band capacitors
XMP0 yp bp0 sky130_fd_pr__cap_mim_m3_1 w=1.66 l=1.66 $ 6.6 fF at tt, half of the stage's XMP0 with its perimeter
XMP1 yp bp1 sky130_fd_pr__cap_mim_m3_1 w=2.57 l=2.57 $ 14.9 fF, half of the stage's XMP1
XMN0 yn bn0 sky130_fd_pr__cap_mim_m3_1 w=1.66 l=1.66 $ as XMP0
XMN1 yn bn1 sky130_fd_pr__cap_mim_m3_1 w=2.57 l=2.57 $ as XMP1
XSP0 bp0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.565 l=0.15 ad=0.1639 as=0.1639 pd=1.71 ps=1.71 $ half of the stage's XSP0 for half the capacitor
XSP1 bp1 band1 vss vss sky130_fd_pr__nfet_01v8 w=1.285 l=0.15 ad=0.3727 as=0.3727 pd=3.15 ps=3.15 $ half of the stage's XSP1
XSN0 bn0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.565 l=0.15 ad=0.1639 as=0.1639 pd=1.71 ps=1.71 $ as XSP0
XSN1 bn1 band1 vss vss sky130_fd_pr__nfet_01v8 w=1.285 l=0.15 ad=0.3727 as=0.3727 pd=3.15 ps=3.15 $ as XSP1

* Wire loads. The outputs carry 1 fF less than half of a tap's 10 fF, which
* takes back the overlap and Miller load of stage 0's full-size inputs, so
* lp and ln rise as they did with a full leading stage.
CW1 yp vss 4f
CW2 yn vss 4f
CW3 bp0 vss 1f
CW4 bp1 vss 1f
CW5 bn0 vss 1f
CW6 bn1 vss 1f
.ends delay_line_leading_stage
