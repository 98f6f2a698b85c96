* Missing-edge detector
.subckt missing_edge_detector clk ibias vtrip los backstop vdd vss

* timer and comparator currents
XMNB ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA at tt, long against channel-length modulation
XMNT timer ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1:1 mirror, its drain swings only from vdd to vtrip
XMNVT compare_tail ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA comparator tail
XMNVA compare_a ibias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 1 uA keeps the diode on, so the load node never slews from vdd
XMNVB compare_b ibias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMNVA

* rising-edge pulse
XMNE1 edge1 clk vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long for delay, sets the pulse width
XMPE1 edge1 clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pairs XMNE1
XMNE2 edge2 edge1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long for delay
XMPE2 edge2 edge1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pairs XMNE2
XMNE3 edge3 edge2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long for delay
XMPE3 edge3 edge2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pairs XMNE3
XMNP1 pulse_b clk nand vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair, precharge request
XMNP2 nand edge3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair, precharge request
XMPP1 pulse_b clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ restores pulse_b within the pulse
XMPP2 pulse_b edge3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ restores pulse_b within the pulse

* edge request for the precharge drive
XMNQ request pulse_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum inverter
XMPQ request pulse_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter

* mutual exclusion, timeout against a returning edge
* The pair is the regenerative flop's latch, with each request as its own
* side's foot and a light pull-up that lifts the side once its request is gone.
XMNA1 hold_time hold_edge time_foot vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the flop's pair, lvt sets tau at ss_cold
XMNA2 time_foot expired vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as the flop's tail, small drop at balance
XMPA1 hold_time hold_edge vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the flop's pair, lvt at its 0.35 um minimum
XMPA2 hold_time expired vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, off while requested and light on the node
XMNB1 hold_edge hold_time edge_foot vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XMNA1
XMNB2 edge_foot edge_request vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XMNA2
XMPB1 hold_edge hold_time vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XMPA1
XMPB2 hold_edge edge_request vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMPA2

* edge request, the pulse or the held request
XMNU1 edge_request pulse_b request_x vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair of the NAND
XMNU2 request_x edge_held_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair of the NAND
XMPU1 edge_request pulse_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the 4 um foot
XMPU2 edge_request edge_held_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the 4 um foot

* Edge request latch. The pulse sets it and it holds the request until the
* timer is being recharged, so a request that is still undecided when the
* pulse ends is never withdrawn. Reset wins over set.
XMNH1 edge_held_b clk held_x vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small, clk is refc
XMNH2 held_x edge3 held_y vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ series pair with XMNH1
XMNH3 edge_held_b edge_held held_y vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ feedback, holds the set state
XMNH4 held_y served_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ shared by the set and hold paths
XMPH4 edge_held_b served_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reset
XMPH1 edge_held_b clk held_z vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, clk is refc
XMPH2 edge_held_b edge3 held_z vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pairs XMPH1
XMPH3 held_z edge_held vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ feedback
XMNH5 edge_held edge_held_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ feedback pair only
XMPH5 edge_held edge_held_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ feedback pair only

* Latch reset, once the precharge has run for three gate delays and expired
* has fallen, so the timeout request is gone before the edge lets go. An
* ordinary edge resets the latch inside its pulse, so the pulse still sets
* the precharge.
XMNS1 served1 charge_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum load on charge_b
XMPS1 served1 charge_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum load on charge_b
XMNS2 served2 served1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum inverter
XMPS2 served2 served1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
XMNS3 served served2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum inverter
XMPS3 served served2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
XMNS4 served_b served served_x vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair of the NAND
XMNS5 served_x expired_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ light load on expired_b, which also drives the arbiter request
XMPS4 served_b served vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND pull-up
XMPS5 served_b expired_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ light load on expired_b

* Each grant inverter takes its pull-up from the other side of the pair, so
* neither grant rises while the two sides sit together in a metastable state.
XMPG1 time_grant hold_time hold_edge vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off until the sides part by a threshold
XMNG1 time_grant hold_time vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the grant low while undecided
XMPG2 edge_grant hold_edge hold_time vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XMPG1
XMNG2 edge_grant hold_edge vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMNG1

* grant buffers, so los and the precharge drive load the pair with one small gate
XMNG3 time_grant_b time_grant vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
XMPG3 time_grant_b time_grant vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter
XMNG4 grant_time time_grant_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives los_b and the release
XMPG4 grant_time time_grant_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives los_b and the release
XMNG5 edge_grant_b edge_grant vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
XMPG5 edge_grant_b edge_grant vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter
XMNG6 grant_edge edge_grant_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the precharge gate pair
XMPG6 grant_edge edge_grant_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the precharge gate pair

* precharge drive
* An edge recharges the timer only when it holds the arbiter, or once the counter
* holds los, so the timeout can never be withdrawn half way through.
XMNC1 charge_b grant_edge vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the 8 um precharge gate
XMNC2 charge_b request charge_x vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the 8 um precharge gate
XMNC3 charge_x count_low vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the 8 um precharge gate
XMPC1 charge_y grant_edge vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ releases the precharge gate
XMPC2 charge_b request charge_y vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ releases the precharge gate
XMPC3 charge_b count_low charge_y vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ releases the precharge gate

* timing capacitor, precharged to vdd on every granted edge
XMPT timer charge_b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ recharges from 0 V inside the pulse
XCT timer vss sky130_fd_pr__cap_mim_m3_1 w=7.7 l=7.7 $ 11 ns timeout at tt, about 10 fF of device and wire beside it

* comparator with hysteresis
* timer falls from vdd at I/C and trips at vtrip (23/36 of vdd), so the timeout is
* C*(13/36)*vdd over a current that goes as vdd/R.
XMNV1 compare_a timer compare_tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 4 fF on the timer node, keeps the tail above 0.3 V
XMNV2 compare_b vtrip compare_tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches XMNV1
XMPV1 compare_a compare_a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode load, minimum length for 0.8 V at 5 uA so the pair stays saturated
XMPV2 compare_b compare_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XMPV1
XMPV5 compare_out compare_a vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ four times the timer side, pulls up
XMPV6 compare_m compare_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ four times the vtrip side
XMNV6 compare_m compare_m vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ output mirror diode
XMNV7 compare_out compare_m vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pulls down, no static current once switched

* Hysteresis: 1 uA more is drawn from whichever side holds the present state, so
* the input must pass vtrip by about 15 mV to flip it.
XMNHA hysteresis_a ibias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 1 uA
XMNSA compare_a expired_b hysteresis_a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ on while the timer is above vtrip
XMNHB hysteresis_b ibias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 1 uA
XMNSB compare_b compare_inv hysteresis_b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ on once expired

* The precharge also resets the comparator, so expired falls while the edge
* that won the arbiter still holds its request. Left to the ramp, it would
* fall only after that request ended, and the timeout would then be granted.
XMPVR compare_out charge_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ overrides the 44 uA pull-down within the precharge

* output inverters, expired to the arbiter
XMNX1 compare_inv compare_out vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum inverter
XMPX1 compare_inv compare_out vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
XMNX2 expired_b compare_inv vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum inverter
XMPX2 expired_b compare_inv vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
XMNX3 expired expired_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the arbiter request
XMPX3 expired expired_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the arbiter request

* backstop timer, half the current into the same capacitor
* The second ramp shares the precharge and vtrip with the first, so backstop
* trips at twice the timeout with only R*C left in it.
XMNT2 backstop_timer ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half of XMNT at the same length
XMPT2 backstop_timer charge_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half of XMPT, the ramp is half as steep
XCT2 backstop_timer vss sky130_fd_pr__cap_mim_m3_1 w=7.7 l=7.7 $ matches XCT

* backstop comparator, the first one's circuit at a quarter of its currents.
* It trips at twice the timeout and has nanoseconds to do it, so it does not
* need the first one's speed.
XMNWT backstop_tail ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2.5 uA, a quarter of XMNVT
XMNWA backstop_a ibias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 0.25 uA, a quarter of XMNVA
XMNWB backstop_m_b ibias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMNWA
XMNW1 backstop_a backstop_timer backstop_tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XMNV1
XMNW2 backstop_m_b vtrip backstop_tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XMNV2
XMPW1 backstop_a backstop_a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XMPV1
XMPW2 backstop_m_b backstop_m_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XMPV2
XMPW5 backstop_out backstop_a vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XMPV5
XMPW6 backstop_m backstop_m_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XMPV6
XMNW6 backstop_m backstop_m vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XMNV6
XMNW7 backstop_out backstop_m vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XMNV7
XMNWHA backstop_hysteresis_a ibias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 0.25 uA, the same share of the tail as XMNHA
XMNWSA backstop_a backstop_held backstop_hysteresis_a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ on while the timer is above vtrip
XMNWHB backstop_hysteresis_b ibias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMNWHA
XMNWSB backstop_m_b backstop_trip backstop_hysteresis_b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ on once tripped
XMPWR backstop_out charge_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XMPVR, the precharge resets it
XMNY1 backstop_trip backstop_out vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum inverter
XMPY1 backstop_trip backstop_out vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
XMNY2 backstop_held backstop_trip vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum inverter
XMPY2 backstop_held backstop_trip vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter

* stopped_high flag
* The flop takes vdd when los rises and is cleared while los is high and clk is
* low, so the flag is set only for a reference that stopped high. At a stop low
* it can pulse for a gate delay or two before the clear lands, which is harmless
* because the backstop timer trips a whole timeout later.
* The clear is clk passed by a transmission gate while los is high, one stage
* rather than two, because the flag must fall within a 1 ns low phase at ss.
* While los is low the clear is held off, so the flop never toggles with clk.
XMNF1 flag_reset_b los clk vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ passes clk low into four clear gates in the flop
XMPF1 flag_reset_b los_b clk vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ passes clk high, ends the clear at once
XMPF2 flag_reset_b los vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the clear off while los is low
XFLAG vdd los_b flag_reset_b stopped_high vdd vss regenerative_flop $ regenerative, so an edge that races los resolves well inside the second timeout

* backstop, the second trip while the flag is set
* clk is kept as a third input so backstop ends on a returning falling edge
* without waiting for the flag's clear.
XMNZ1 backstop_b backstop_trip backstop_x vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ three in series
XMNZ2 backstop_x clk backstop_y vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ three in series, clk at the middle
XMNZ3 backstop_y stopped_high vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ three in series
XMPZ1 backstop_b backstop_trip vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND pull-up
XMPZ2 backstop_b clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND pull-up, a falling clk ends backstop
XMPZ3 backstop_b stopped_high vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light on the flop output, only needs to end backstop
XMNZ4 backstop backstop_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives eight gate pins and their wire
XMPZ4 backstop backstop_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives eight gate pins and their wire

* reset release, slow to rise
* The counter leaves reset well after the edge that recharged the timer, to keep
* clear of the removal time, so that edge is never counted.
XMPR release_b grant_time vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow rise, removal margin
XMNR release_b grant_time vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast reset assertion
XMNR2 release release_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum inverter
XMPR2 release release_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
XMNR3 reset_b release vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum inverter
XMPR3 reset_b release vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter

* two rising edges after release end los
XFFA clk vdd reset_b vss vss vdd vdd counta sky130_fd_sc_hd__dfrtp_1
XFFB clk counta reset_b vss vss vdd vdd countb sky130_fd_sc_hd__dfrtp_1
XMNK count_low countb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum inverter
XMPK count_low countb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter

* los, raised by the grant and held by the counter
XMNL1 los_b grant_time vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ fast fall starts los
XMNL2 los_b count_low vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds los after the grant ends
XMPL1 los_x grant_time vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair, slow side ends los
XMPL2 los_b count_low los_x vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair, slow side ends los
XMNL3 los los_b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ los fall into the clear inputs
XMPL3 los los_b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ los rise into 60 fF of clear inputs and wire

* wire loads
CW1 ibias vss 20f
CW2 timer vss 2f
CW3 clk vss 2f
CW4 edge1 vss 2f
CW5 edge2 vss 2f
CW6 edge3 vss 2f
CW7 nand vss 2f
CW8 pulse_b vss 2f
CW9 compare_a vss 2f
CW10 compare_b vss 2f
CW11 expired vss 2f
CW12 release_b vss 2f
CW13 release vss 2f
CW14 reset_b vss 2f
CW15 counta vss 2f
CW16 countb vss 2f
CW17 los vss 2f
CW18 request vss 2f
CW19 hold_time vss 2f
CW20 hold_edge vss 2f
CW21 time_foot vss 2f
CW22 edge_foot vss 2f
CW23 grant_time vss 2f
CW24 grant_edge vss 2f
CW25 charge_b vss 2f
CW26 charge_x vss 2f
CW27 charge_y vss 2f
CW28 count_low vss 2f
CW29 los_x vss 2f
CW30 los_b vss 2f
CW31 edge_request vss 2f
CW32 vtrip vss 20f
CW33 compare_tail vss 2f
CW34 compare_out vss 2f
CW35 compare_inv vss 2f
CW36 expired_b vss 2f
CW37 compare_m vss 2f
CW38 hysteresis_a vss 2f
CW39 hysteresis_b vss 2f
CW40 request_x vss 2f
CW41 edge_held vss 2f
CW42 edge_held_b vss 2f
CW43 held_x vss 2f
CW44 held_y vss 2f
CW45 held_z vss 2f
CW46 served1 vss 2f
CW47 served2 vss 2f
CW48 served vss 2f
CW49 served_b vss 2f
CW50 served_x vss 2f
CW51 backstop_timer vss 2f
CW52 backstop_tail vss 2f
CW53 backstop_a vss 2f
CW54 backstop_m_b vss 2f
CW55 backstop_out vss 2f
CW56 backstop_m vss 2f
CW57 backstop_hysteresis_a vss 2f
CW58 backstop_hysteresis_b vss 2f
CW59 backstop_trip vss 2f
CW60 backstop_held vss 2f
CW61 stopped_high vss 2f
CW62 backstop_b vss 2f
CW63 backstop_x vss 2f
CW64 backstop_y vss 2f
CW65 backstop vss 2f
CW66 time_grant vss 2f
CW67 edge_grant vss 2f
CW68 time_grant_b vss 2f
CW69 edge_grant_b vss 2f
CW70 flag_reset_b vss 2f
.ends missing_edge_detector
