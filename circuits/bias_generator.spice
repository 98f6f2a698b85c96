* Bias generator and threshold ladder
.subckt bias_generator ibias_cp ibias_amp ibias_timer ibias_monitor vout_low vin_low vmid vin_high vout_high vdd vss

* reference core, 5 uA a branch
XMN1 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ weak-moderate inversion, 0.62 V at 5 uA, bias bench
XMN2a vbp vbn nsource vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ four units set the 4:1 density ratio
XMN2b vbp vbn nsource vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ four units set the 4:1 density ratio
XMN2c vbp vbn nsource vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ four units set the 4:1 density ratio
XMN2d vbp vbn nsource vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ four units set the 4:1 density ratio
XRREF nsource vss vss sky130_fd_pr__res_high_po w=1.41 l=44 $ 5.0 uA a branch at tt, bias bench
XMP1 vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 1.19 V at 5 uA, long for low mismatch
XMP2 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matches XMP1

* start-up latch
* x is pulled high at power-up while y is held low by its capacitor. Once current flows,
* XMS2 and XMS4 flip the pair to x low, y high, and nothing conducts afterwards.
XMS1 vbp x vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ kick pulls vbp down while x is high
XMS2 x vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sinks several uA at vbn, beats XMS3
XMS3 x y vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up, under 2 uA
XMS4 y vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 1 uA once the core runs
XMS5 y x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds y low while x is high
XCY y vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 fF keeps y low through a 1 us vdd ramp

* sourced outputs, two reference units each
XMOCPA ibias_cp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit of XMP2, two make 10 uA
XMOCPB ibias_cp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit of XMP2, two make 10 uA
XMOAMPA ibias_amp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit of XMP2, two make 10 uA
XMOAMPB ibias_amp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit of XMP2, two make 10 uA
XMOMONITORA ibias_monitor vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit of XMP2, two make 10 uA
XMOMONITORB ibias_monitor vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit of XMP2, two make 10 uA

* timer current, a fraction of vdd over a res_high_po
* The amplifier holds ladder6 (6/36 of vdd) across XRT, so the timer current goes as
* vdd/R. The detector trips at a ladder fraction of vdd too, and only R*C is left.
XMTTAIL timer_tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ half a reference unit, 2.5 uA tail
XMTINA timer_mirror ladder6 timer_tail vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pfet pair for a 0.3 V input
XMTINB timer_gate timer_source timer_tail vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XMTINA
XMTLA timer_mirror timer_mirror vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror load, long for low offset
XMTLB timer_gate timer_mirror vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XMTLA
XCTC timer_gate vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 fF dominant pole on the amplifier output
XMTF timer_drain timer_gate timer_source vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ follower inside the loop
XRT timer_source vss vss sky130_fd_pr__res_high_po w=1.41 l=518 $ 120 kohm, 2.5 uA at tt
XMTD timer_drain timer_drain vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ reference of the four output units
XMOTIMERA ibias_timer timer_drain vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit of XMTD, four make 10 uA at tt
XMOTIMERB ibias_timer timer_drain vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit of XMTD, four make 10 uA at tt
XMOTIMERC ibias_timer timer_drain vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit of XMTD, four make 10 uA at tt
XMOTIMERD ibias_timer timer_drain vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit of XMTD, four make 10 uA at tt

* threshold ladder, 36 equal units of 1.0 kohm, 50 uA
* Equal units keep each tap an exact fraction of vdd (6, 9, 11, 16, 21 and 23 of 36).
XRL1 ladder1 vss vss sky130_fd_pr__res_high_po w=1.41 l=3.13 $ 1.0 kohm unit, 8.9 kohm at vmid for the preset
XRL2 ladder2 ladder1 vss sky130_fd_pr__res_high_po w=1.41 l=3.13 $ 1.0 kohm unit, 8.9 kohm at vmid for the preset
XRL3 ladder3 ladder2 vss sky130_fd_pr__res_high_po w=1.41 l=3.13 $ 1.0 kohm unit, 8.9 kohm at vmid for the preset
XRL4 ladder4 ladder3 vss sky130_fd_pr__res_high_po w=1.41 l=3.13 $ 1.0 kohm unit, 8.9 kohm at vmid for the preset
XRL5 ladder5 ladder4 vss sky130_fd_pr__res_high_po w=1.41 l=3.13 $ 1.0 kohm unit, 8.9 kohm at vmid for the preset
XRL6 ladder6 ladder5 vss sky130_fd_pr__res_high_po w=1.41 l=3.13 $ 1.0 kohm unit, 8.9 kohm at vmid for the preset
XRL7 ladder7 ladder6 vss sky130_fd_pr__res_high_po w=1.41 l=3.13 $ 1.0 kohm unit, 8.9 kohm at vmid for the preset
XRL8 ladder8 ladder7 vss sky130_fd_pr__res_high_po w=1.41 l=3.13 $ 1.0 kohm unit, 8.9 kohm at vmid for the preset
XRL9 vout_low ladder8 vss sky130_fd_pr__res_high_po w=1.41 l=3.13 $ 1.0 kohm unit, 8.9 kohm at vmid for the preset
XRL10 ladder10 vout_low vss sky130_fd_pr__res_high_po w=1.41 l=3.13 $ 1.0 kohm unit, 8.9 kohm at vmid for the preset
XRL11 vin_low ladder10 vss sky130_fd_pr__res_high_po w=1.41 l=3.13 $ 1.0 kohm unit, 8.9 kohm at vmid for the preset
XRL12 ladder12 vin_low vss sky130_fd_pr__res_high_po w=1.41 l=3.13 $ 1.0 kohm unit, 8.9 kohm at vmid for the preset
XRL13 ladder13 ladder12 vss sky130_fd_pr__res_high_po w=1.41 l=3.13 $ 1.0 kohm unit, 8.9 kohm at vmid for the preset
XRL14 ladder14 ladder13 vss sky130_fd_pr__res_high_po w=1.41 l=3.13 $ 1.0 kohm unit, 8.9 kohm at vmid for the preset
XRL15 ladder15 ladder14 vss sky130_fd_pr__res_high_po w=1.41 l=3.13 $ 1.0 kohm unit, 8.9 kohm at vmid for the preset
XRL16 vmid ladder15 vss sky130_fd_pr__res_high_po w=1.41 l=3.13 $ 1.0 kohm unit, 8.9 kohm at vmid for the preset
XRL17 ladder17 vmid vss sky130_fd_pr__res_high_po w=1.41 l=3.13 $ 1.0 kohm unit, 8.9 kohm at vmid for the preset
XRL18 ladder18 ladder17 vss sky130_fd_pr__res_high_po w=1.41 l=3.13 $ 1.0 kohm unit, 8.9 kohm at vmid for the preset
XRL19 ladder19 ladder18 vss sky130_fd_pr__res_high_po w=1.41 l=3.13 $ 1.0 kohm unit, 8.9 kohm at vmid for the preset
XRL20 ladder20 ladder19 vss sky130_fd_pr__res_high_po w=1.41 l=3.13 $ 1.0 kohm unit, 8.9 kohm at vmid for the preset
XRL21 vin_high ladder20 vss sky130_fd_pr__res_high_po w=1.41 l=3.13 $ 1.0 kohm unit, 8.9 kohm at vmid for the preset
XRL22 ladder22 vin_high vss sky130_fd_pr__res_high_po w=1.41 l=3.13 $ 1.0 kohm unit, 8.9 kohm at vmid for the preset
XRL23 vout_high ladder22 vss sky130_fd_pr__res_high_po w=1.41 l=3.13 $ 1.0 kohm unit, 8.9 kohm at vmid for the preset
XRL24 ladder24 vout_high vss sky130_fd_pr__res_high_po w=1.41 l=3.13 $ 1.0 kohm unit, 8.9 kohm at vmid for the preset
XRL25 ladder25 ladder24 vss sky130_fd_pr__res_high_po w=1.41 l=3.13 $ 1.0 kohm unit, 8.9 kohm at vmid for the preset
XRL26 ladder26 ladder25 vss sky130_fd_pr__res_high_po w=1.41 l=3.13 $ 1.0 kohm unit, 8.9 kohm at vmid for the preset
XRL27 ladder27 ladder26 vss sky130_fd_pr__res_high_po w=1.41 l=3.13 $ 1.0 kohm unit, 8.9 kohm at vmid for the preset
XRL28 ladder28 ladder27 vss sky130_fd_pr__res_high_po w=1.41 l=3.13 $ 1.0 kohm unit, 8.9 kohm at vmid for the preset
XRL29 ladder29 ladder28 vss sky130_fd_pr__res_high_po w=1.41 l=3.13 $ 1.0 kohm unit, 8.9 kohm at vmid for the preset
XRL30 ladder30 ladder29 vss sky130_fd_pr__res_high_po w=1.41 l=3.13 $ 1.0 kohm unit, 8.9 kohm at vmid for the preset
XRL31 ladder31 ladder30 vss sky130_fd_pr__res_high_po w=1.41 l=3.13 $ 1.0 kohm unit, 8.9 kohm at vmid for the preset
XRL32 ladder32 ladder31 vss sky130_fd_pr__res_high_po w=1.41 l=3.13 $ 1.0 kohm unit, 8.9 kohm at vmid for the preset
XRL33 ladder33 ladder32 vss sky130_fd_pr__res_high_po w=1.41 l=3.13 $ 1.0 kohm unit, 8.9 kohm at vmid for the preset
XRL34 ladder34 ladder33 vss sky130_fd_pr__res_high_po w=1.41 l=3.13 $ 1.0 kohm unit, 8.9 kohm at vmid for the preset
XRL35 ladder35 ladder34 vss sky130_fd_pr__res_high_po w=1.41 l=3.13 $ 1.0 kohm unit, 8.9 kohm at vmid for the preset
XRL36 vdd ladder35 vss sky130_fd_pr__res_high_po w=1.41 l=3.13 $ 1.0 kohm unit, 8.9 kohm at vmid for the preset

* wire loads
CW1 vbn vss 20f
CW2 vbp vss 20f
CW3 nsource vss 2f
CW4 x vss 2f
CW5 y vss 2f
CW6 ibias_cp vss 20f
CW7 ibias_amp vss 20f
CW8 ibias_timer vss 20f
CW9 ibias_monitor vss 20f
CW10 vout_low vss 20f
CW11 vin_low vss 20f
CW12 vmid vss 20f
CW13 vin_high vss 20f
CW14 vout_high vss 20f
CW15 ladder1 vss 2f
CW16 ladder2 vss 2f
CW17 ladder3 vss 2f
CW18 ladder4 vss 2f
CW19 ladder5 vss 2f
CW20 ladder6 vss 2f
CW21 ladder7 vss 2f
CW22 ladder8 vss 2f
CW23 ladder10 vss 2f
CW24 ladder12 vss 2f
CW25 ladder13 vss 2f
CW26 ladder14 vss 2f
CW27 ladder15 vss 2f
CW28 ladder17 vss 2f
CW29 ladder18 vss 2f
CW30 ladder19 vss 2f
CW31 ladder20 vss 2f
CW32 ladder22 vss 2f
CW33 ladder24 vss 2f
CW34 ladder25 vss 2f
CW35 ladder26 vss 2f
CW36 ladder27 vss 2f
CW37 ladder28 vss 2f
CW38 ladder29 vss 2f
CW39 ladder30 vss 2f
CW40 ladder31 vss 2f
CW41 ladder32 vss 2f
CW42 ladder33 vss 2f
CW43 ladder34 vss 2f
CW44 ladder35 vss 2f
CW45 timer_tail vss 2f
CW46 timer_mirror vss 2f
CW47 timer_gate vss 2f
CW48 timer_source vss 2f
CW49 timer_drain vss 20f
.ends bias_generator
