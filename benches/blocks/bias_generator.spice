Bias generator testbench: start-up, output currents, ladder and vmid preset settling
.include corner.spice
.include cells.spice
.option method=gear klu

* supply ramp over 1 us
VDD vdd 0 pwl(0 0 1u {vdd})

XBIAS ibias_cp ibias_amp ibias_timer ibias_monitor vout_low vin_low vmid vin_high vout_high vdd 0 bias_generator

* consumer diodes, each behind a zero-volt sense source
VSCP ibias_cp dcp 0
VSAMP ibias_amp damp 0
VSTIMER ibias_timer dtimer 0
VSMONITOR ibias_monitor dmonitor 0
XDCP dcp dcp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDAMP damp damp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDTIMER dtimer dtimer 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDMONITOR dmonitor dmonitor 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* preset load: the loop filter itself
* Its capacitor is first forced to 0 V, then to vdd, by a bench switch through 100 ohm,
* and released before each preset so that vmid alone pulls it back.
VAUX aux 0 {vdd}
VPRE preset 0 pwl(0 0 2.5u 0 2.5001u {vdd} 2.9u {vdd} 2.9001u 0 3.2u 0 3.2001u {vdd} 3.6u {vdd} 3.6001u 0)
RPRE preset presetr 1k
XFILTER vctrl vmid presetr aux 0 loop_filter
VFORCE force 0 pwl(0 0 2.3u 0 2.3001u 0 3.0u 0 3.0001u {vdd})
SFORCE vctrl force hold 0 swmodel
VHOLD hold 0 pwl(0 0 2.3u 0 2.3001u 1 2.45u 1 2.4501u 0 3.0u 0 3.0001u 1 3.15u 1 3.1501u 0)
.model swmodel sw vt=0.5 vh=0.1 ron=100 roff=1e12

.tran 0.1n 3.65u

* output currents after the supply has settled

* ladder

* supply power, consumer currents included

* start-up: ibias_cp reaches 90% of its final value

* preset settling from 0 V and from vdd

.control
run

* output currents after the supply has settled
meas tran cp_a avg i(vscp) from=2.0u to=2.2u
meas tran amp_a avg i(vsamp) from=2.0u to=2.2u
meas tran timer_a avg i(vstimer) from=2.0u to=2.2u
meas tran monitor_a avg i(vsmonitor) from=2.0u to=2.2u
meas tran raw_consumer avg v(dcp) from=2.0u to=2.2u
let ibias_cp_ua = cp_a * 1e6
let ibias_amp_ua = amp_a * 1e6
let ibias_timer_ua = timer_a * 1e6
let ibias_monitor_ua = monitor_a * 1e6
echo "ibias_cp_ua = $&ibias_cp_ua"
echo "ibias_amp_ua = $&ibias_amp_ua"
echo "ibias_timer_ua = $&ibias_timer_ua"
echo "ibias_monitor_ua = $&ibias_monitor_ua"
echo "consumer_drain_v = $&raw_consumer"

* ladder
meas tran raw_vout_low avg v(vout_low) from=2.0u to=2.2u
meas tran raw_vin_low avg v(vin_low) from=2.0u to=2.2u
meas tran raw_vmid avg v(vmid) from=2.0u to=2.2u
meas tran raw_vin_high avg v(vin_high) from=2.0u to=2.2u
meas tran raw_vout_high avg v(vout_high) from=2.0u to=2.2u
echo "vout_low_v = $&raw_vout_low"
echo "vin_low_v = $&raw_vin_low"
echo "vmid_v = $&raw_vmid"
echo "vin_high_v = $&raw_vin_high"
echo "vout_high_v = $&raw_vout_high"

* supply power, consumer diodes included
meas tran supply_a avg i(vdd) from=2.0u to=2.2u
meas tran raw_vdd find v(vdd) at=2.2u
let power_mw = -supply_a * raw_vdd * 1e3
echo "power_mw = $&power_mw"

* start-up, which must end with x low and y high so that the latch draws nothing
let startup_level = 0.9*cp_a
meas tran startup_s when i(vscp)=$&startup_level rise=1
meas tran raw_x find v(xbias.x) at=2.2u
meas tran raw_y find v(xbias.y) at=2.2u
let startup_ns = startup_s * 1e9
let started = (ibias_cp_ua gt 5) and (raw_x lt 0.05) and (raw_y gt raw_vdd - 0.05)
echo "startup_ns = $&startup_ns"
echo "started = $&started"

* preset settling to 10 mV, from 0 V and from vdd
meas tran vmid_final find v(vmid) at=2.2u
meas tran vmid_dip min v(vmid) from=2.5u to=2.9u
meas tran vmid_bump max v(vmid) from=3.2u to=3.6u
let low_target = vmid_final - 0.01
let high_target = vmid_final + 0.01
meas tran settle_low_end_s when v(vctrl)=$&low_target rise=1 from=2.5u
meas tran settle_high_end_s when v(vctrl)=$&high_target fall=1 from=3.2u
let vmid_settle_from_low_ns = (settle_low_end_s - 2.5e-6) * 1e9
let vmid_settle_from_high_ns = (settle_high_end_s - 3.2e-6) * 1e9
let vmid_dip_mv = (vmid_final - vmid_dip) * 1e3
let vmid_bump_mv = (vmid_bump - vmid_final) * 1e3
echo "vmid_settle_from_low_ns = $&vmid_settle_from_low_ns"
echo "vmid_settle_from_high_ns = $&vmid_settle_from_high_ns"
echo "vmid_dip_mv = $&vmid_dip_mv"
echo "vmid_bump_mv = $&vmid_bump_mv"
.endc
.end
