* Current-steering charge pump with a replica dump-node amplifier
.subckt charge_pump up upb dn dnb freeze ibias vctrl vdd vss

* NMOS reference, low-voltage cascode input
XRN ibias nbias vss sky130_fd_pr__res_high_po_0p35 l=19 $ 19 kOhm leaves 0.19 V on the bottom units, Icp flat down to 0.45 V
XMN1 nbias ibias nref vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ cascode unit, mismatch under 0.3% to 1.15 V
XMN2 nref nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ L=2 mirror unit, Vdsat 0.13 V at 10 uA

* PMOS reference fed by one NMOS unit
XMN3 pcas ibias nfeed vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ cascode unit, same density as the sink
XMN4 nfeed nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ L=2 mirror unit, Vdsat 0.13 V at 10 uA
XRP pbias pcas vss sky130_fd_pr__res_high_po_0p35 l=19 $ 19 kOhm leaves 0.30 V on the bottom units
XMP1 pbias pcas pref vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ cascode unit, same density as the source
XMP2 pref pbias vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ L=2 mirror unit, 10 uA at 1.2 V Vsg

* sink, two units
XMN5 nsw ibias nsink vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ sink cascode, 20.00 uA at vmid
XMN6 nsw ibias nsink vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ sink cascode, 20.00 uA at vmid
XMN7 nsink nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ sink unit, 20.00 uA at vmid
XMN8 nsink nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ sink unit, 20.00 uA at vmid

* source, two units
XMP3 psw pcas psource vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ source cascode, 19.96 uA at vmid
XMP4 psw pcas psource vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ source cascode, 19.96 uA at vmid
XMP5 psource pbias vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ source unit, 19.96 uA at vmid
XMP6 psource pbias vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ source unit, 19.96 uA at vmid

* freeze inverter
XMN9 freeze_b freeze vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static input, minimum size
XMP7 freeze_b freeze vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static input, minimum size

* UP drive: two equal NORs, then inverters that fall fast so both PMOS switches overlap on
XMP8 up_x upb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NOR, same as the dump NOR so both edges match
XMP9 up_on freeze up_x vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NOR, same as the dump NOR so both edges match
XMN10 up_on upb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ NOR, same as the dump NOR so both edges match
XMN11 up_on freeze vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ NOR, same as the dump NOR so both edges match
XMP10 updump_x up vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NOR, same as the vctrl NOR
XMP11 updump_on freeze updump_x vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NOR, same as the vctrl NOR
XMN12 updump_on up vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ NOR, same as the vctrl NOR
XMN13 updump_on freeze vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ NOR, same as the vctrl NOR
XMN14 up_g up_on vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fast fall, PMOS switches overlap on, offset 0.03 ps at vmid
XMP12 up_g up_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ slow rise, PMOS switches overlap on
XMN15 updump_g updump_on vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fast fall, PMOS switches overlap on
XMP13 updump_g updump_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ slow rise, PMOS switches overlap on

* DN drive: two equal NANDs, then inverters that rise fast so both NMOS switches overlap on
XMN16 dn_n dn dn_x vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND, same as the dump NAND so both edges match
XMN17 dn_x freeze_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND, same as the dump NAND so both edges match
XMP14 dn_n dn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND, same as the dump NAND so both edges match
XMP15 dn_n freeze_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND, same as the dump NAND so both edges match
XMN18 dndump_n dnb dndump_x vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND, same as the vctrl NAND
XMN19 dndump_x freeze_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND, same as the vctrl NAND
XMP16 dndump_n dnb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND, same as the vctrl NAND
XMP17 dndump_n freeze_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND, same as the vctrl NAND
XMN20 dn_g dn_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ slow fall, NMOS switches overlap on
XMP18 dn_g dn_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fast rise, NMOS switches overlap on, offset 0.03 ps at vmid
XMN21 dndump_g dndump_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ slow fall, NMOS switches overlap on
XMP19 dndump_g dndump_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fast rise, NMOS switches overlap on

* steering switches
XMP20 vctrl up_g psw vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switch, W=2 balances its injection against the NMOS switch
XMP21 dump updump_g psw vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switch, equal to the vctrl side
XMP22 dump freeze_b psw vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ freeze path, under 1 pA into vctrl when frozen
XMN22 vctrl dn_g nsw vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, W=1 balances its injection against the PMOS switch
XMN23 dump dndump_g nsw vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, equal to the vctrl side
XMN24 dump freeze nsw vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ freeze path, under 1 pA into vctrl when frozen

* replica amplifier, NMOS and PMOS input halves summed at the dump node
XMN25 ntail nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ tail unit, 10 uA
XMN26 namp vctrl ntail vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ NMOS half carries vctrl above 0.7 V
XMN27 dump dump ntail vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ NMOS half carries vctrl above 0.7 V
XMP23 namp namp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror load
XMP24 dump namp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror load
XMP25 ptail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ tail unit, 10 uA
XMP26 pamp vctrl ptail ptail sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ PMOS half carries vctrl below 0.7 V, well on its tail
XMP27 dump dump ptail ptail sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ PMOS half carries vctrl below 0.7 V, well on its tail
XMN28 pamp pamp vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror load
XMN29 dump pamp vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror load
XCD dump vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF holds dump during steering

* wire loads
CW1 ibias vss 20f
CW2 nbias vss 20f
CW3 pcas vss 20f
CW4 pbias vss 20f
CW5 nref vss 2f
CW6 nfeed vss 2f
CW7 pref vss 2f
CW8 nsink vss 2f
CW9 nsw vss 2f
CW10 psource vss 2f
CW11 psw vss 2f
CW12 freeze_b vss 2f
CW13 up_on vss 2f
CW14 up_x vss 2f
CW15 updump_on vss 2f
CW16 updump_x vss 2f
CW17 up_g vss 2f
CW18 updump_g vss 2f
CW19 dn_n vss 2f
CW20 dn_x vss 2f
CW21 dndump_n vss 2f
CW22 dndump_x vss 2f
CW23 dn_g vss 2f
CW24 dndump_g vss 2f
CW25 dump vss 2f
CW26 ntail vss 2f
CW27 namp vss 2f
CW28 ptail vss 2f
CW29 pamp vss 2f
CW30 vctrl vss 20f
.ends
