* Pulse limiter: long rises once up or dn has been high for t_lim
.subckt pulse_limit up dn long vdd vss

* input inverters
XMNU up_b up vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, the one load on up
XMPU up_b up vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, the one load on up
XMND dn_b dn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as XMNU so dn carries the load of up
XMPD dn_b dn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as XMPU so dn carries the load of up

* timer, a NAND whose pull-up runs through the resistor
XMPA charge up_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ on-resistance small beside XRT
XMPB charge dn_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ on-resistance small beside XRT
XRT charge ramp vss sky130_fd_pr__res_high_po_0p35 l=46 $ with XCT sets t_lim, 1.97 ns at ff_cold
XCT ramp vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ with XRT sets t_lim, large beside the inverter gates

* The pull-down is split into two stacks in opposite order, so either input
* alone hangs one inner node on the ramp and t_lim is the same from up and dn.
XMNA ramp up_b discharge_a vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half of the pull-down, empties XCT within the reset time
XMNB discharge_a dn_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half of the pull-down, empties XCT within the reset time
XMNC ramp dn_b discharge_b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ XMNA mirrored
XMNE discharge_b up_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ XMNB mirrored

* threshold and output
* The sensing inverter is ratioed to trip low, near the NMOS threshold, which
* falls when hot and rises when slow. That takes about a tenth off the spread
* of t_lim between ff_cold and ss_hot against a trip at vdd/2.
XMNS long_b ramp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ strong pull-down, sets the low trip
XMPS long_b ramp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up, sets the low trip
XMNO long long_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives one or3 pin
XMPO long long_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives one or3 pin

* wire loads
CW1 up_b vss 2f
CW2 dn_b vss 2f
CW3 charge vss 2f
CW4 ramp vss 2f
CW5 discharge_a vss 2f
CW8 discharge_b vss 2f
CW6 long_b vss 2f
CW7 long vss 2f
.ends
