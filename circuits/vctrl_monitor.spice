* vctrl window monitor
.subckt vctrl_monitor vctrl vin_low vin_high vout_low vout_high inner ibias vc_low vc_high vdd vss

* bias
XMNB ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.72 V at 10 uA, bias bench consumer
XMNTH tailh ibias vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ 2 uA tail, one fifth of XMNB
XMNBP pbias ibias vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ 2 uA into the pmos bias diode
XMPBP pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pmos bias diode
XMPTL taill pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 uA tail, copies XMPBP

* threshold selection, inner thresholds while inner is high
XMNI inner_b inner vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum inverter
XMPI inner_b inner vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
XMNSH1 high_ref inner vin_high vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ gate load only
XMPSH1 high_ref inner_b vin_high vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate load only
XMNSH2 high_ref inner_b vout_high vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ gate load only
XMPSH2 high_ref inner vout_high vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate load only
XMNSL1 low_ref inner vin_low vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ gate load only
XMPSL1 low_ref inner_b vin_low vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate load only
XMNSL2 low_ref inner_b vout_low vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ gate load only
XMPSL2 low_ref inner vout_low vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate load only

* high comparator, nmos pair for the 1.05 to 1.15 V thresholds
XMNH1 higha vctrl tailh vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ moderate inversion at 1 uA
XMNH2 highb high_ref tailh vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches XMNH1
XMPH1 higha higha vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode load
XMPH2 highb highb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode load
XMPH3 higha highb vdd vdd sky130_fd_pr__pfet_01v8 w=1.8 l=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ 1.8 times the diode, 28 mV hysteresis, monitor bench
XMPH4 highb higha vdd vdd sky130_fd_pr__pfet_01v8 w=1.8 l=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ 1.8 times the diode, 28 mV hysteresis, monitor bench
XMPH5 highm higha vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copies the XMPH1 side current
XMNH5 highm highm vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ output mirror diode
XMPH6 highout highb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copies the XMPH2 side current
XMNH6 highout highm vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ output mirror
XMNH7 vc_high highout vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ output inverter
XMPH7 vc_high highout vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output inverter

* low comparator, pmos pair for the 0.45 to 0.55 V thresholds
XMPL1 lowa vctrl taill vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ moderate inversion at 1 uA
XMPL2 lowb low_ref taill vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XMPL1
XMNL1 lowa lowa vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ diode load
XMNL2 lowb lowb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ diode load
XMNL3 lowa lowb vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ 1.3 times the diode, 35 mV hysteresis, monitor bench
XMNL4 lowb lowa vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ 1.3 times the diode, 35 mV hysteresis, monitor bench
XMNL5 lowm lowa vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ copies the XMNL1 side current
XMPL5 lowm lowm vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output mirror diode
XMNL6 lowout lowb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ copies the XMNL2 side current
XMPL6 lowout lowm vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output mirror
XMNL7 lowout_b lowout vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ output inverter
XMPL7 lowout_b lowout vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output inverter
XMNL8 vc_low lowout_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ output inverter
XMPL8 vc_low lowout_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output inverter

* wire loads
CW1 ibias vss 20f
CW2 vctrl vss 20f
CW3 vin_low vss 20f
CW4 vin_high vss 20f
CW5 vout_low vss 20f
CW6 vout_high vss 20f
CW7 inner vss 2f
CW8 inner_b vss 2f
CW9 tailh vss 2f
CW10 pbias vss 2f
CW11 taill vss 2f
CW12 high_ref vss 2f
CW13 low_ref vss 2f
CW14 higha vss 2f
CW15 highb vss 2f
CW16 highm vss 2f
CW17 highout vss 2f
CW18 lowa vss 2f
CW19 lowb vss 2f
CW20 lowm vss 2f
CW21 lowout vss 2f
CW22 lowout_b vss 2f
CW23 vc_low vss 2f
CW24 vc_high vss 2f
.ends vctrl_monitor
