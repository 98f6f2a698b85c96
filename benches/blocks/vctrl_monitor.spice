vctrl monitor testbench: trip points on slow vctrl ramps for both threshold sets, response and power
.include corner.spice
.include cells.spice
.option method=gear klu

VDD vdd 0 {vdd}
IBIAS vdd ibias 10u

* thresholds as the ladder gives them at 1.8 V
VOL vout_low 0 0.45
VIL vin_low 0 0.55
VIH vin_high 0 1.05
VOH vout_high 0 1.15

* inner high for the first pair of ramps, low for the second
VINNER innersource 0 pwl(0 {vdd} 40u {vdd} 40.0001u 0)
RINNER innersource inner 1k

* 50 mV/us ramps, then 50 mV overdrive steps at 82 us and 84 us
VCTRL vctrl 0 pwl(0 0.3 20u 1.3 40u 0.3 60u 1.3 80u 0.3 81u 1.0 82u 1.0 82.001u 1.2
+ 83u 1.2 83.001u 1.0 84u 1.0 84.001u 0.4 85u 0.4)

XDUT vctrl vin_low vin_high vout_low vout_high inner ibias vc_low vc_high vdd 0 vctrl_monitor
CLOADL vc_low 0 5f
CLOADH vc_high 0 5f

.tran 2n 85u

.control
run

* trip points, vctrl at the output's 50% crossing
meas tran inner_high_rise_v find v(vctrl) when v(vc_high)=0.9 rise=1 from=0 to=20u
meas tran inner_high_fall_v find v(vctrl) when v(vc_high)=0.9 fall=1 from=20u to=40u
meas tran inner_low_fall_v find v(vctrl) when v(vc_low)=0.9 fall=1 from=0 to=20u
meas tran inner_low_rise_v find v(vctrl) when v(vc_low)=0.9 rise=1 from=20u to=40u
meas tran outer_high_rise_v find v(vctrl) when v(vc_high)=0.9 rise=1 from=40u to=60u
meas tran outer_high_fall_v find v(vctrl) when v(vc_high)=0.9 fall=1 from=60u to=80u
meas tran outer_low_fall_v find v(vctrl) when v(vc_low)=0.9 fall=1 from=40u to=60u
meas tran outer_low_rise_v find v(vctrl) when v(vc_low)=0.9 rise=1 from=60u to=80u

* rising vctrl sets vc_high at the upper trip point, falling vctrl sets vc_low at the lower one
let trip_vin_high_up_mv = inner_high_rise_v * 1e3
let trip_vin_high_down_mv = inner_high_fall_v * 1e3
let trip_vin_low_up_mv = inner_low_fall_v * 1e3
let trip_vin_low_down_mv = inner_low_rise_v * 1e3
let trip_vout_high_up_mv = outer_high_rise_v * 1e3
let trip_vout_high_down_mv = outer_high_fall_v * 1e3
let trip_vout_low_up_mv = outer_low_fall_v * 1e3
let trip_vout_low_down_mv = outer_low_rise_v * 1e3
echo "trip_vin_high_up_mv = $&trip_vin_high_up_mv"
echo "trip_vin_high_down_mv = $&trip_vin_high_down_mv"
echo "trip_vin_low_up_mv = $&trip_vin_low_up_mv"
echo "trip_vin_low_down_mv = $&trip_vin_low_down_mv"
echo "trip_vout_high_up_mv = $&trip_vout_high_up_mv"
echo "trip_vout_high_down_mv = $&trip_vout_high_down_mv"
echo "trip_vout_low_up_mv = $&trip_vout_low_up_mv"
echo "trip_vout_low_down_mv = $&trip_vout_low_down_mv"

let hysteresis_vin_high_mv = trip_vin_high_up_mv - trip_vin_high_down_mv
let hysteresis_vin_low_mv = trip_vin_low_up_mv - trip_vin_low_down_mv
let hysteresis_vout_high_mv = trip_vout_high_up_mv - trip_vout_high_down_mv
let hysteresis_vout_low_mv = trip_vout_low_up_mv - trip_vout_low_down_mv
echo "hysteresis_vin_high_mv = $&hysteresis_vin_high_mv"
echo "hysteresis_vin_low_mv = $&hysteresis_vin_low_mv"
echo "hysteresis_vout_high_mv = $&hysteresis_vout_high_mv"
echo "hysteresis_vout_low_mv = $&hysteresis_vout_low_mv"

* centre of each hysteresis band against its threshold
let offset_vin_high_mv = (trip_vin_high_up_mv + trip_vin_high_down_mv) / 2 - 1050
let offset_vin_low_mv = (trip_vin_low_up_mv + trip_vin_low_down_mv) / 2 - 550
let offset_vout_high_mv = (trip_vout_high_up_mv + trip_vout_high_down_mv) / 2 - 1150
let offset_vout_low_mv = (trip_vout_low_up_mv + trip_vout_low_down_mv) / 2 - 450
echo "offset_vin_high_mv = $&offset_vin_high_mv"
echo "offset_vin_low_mv = $&offset_vin_low_mv"
echo "offset_vout_high_mv = $&offset_vout_high_mv"
echo "offset_vout_low_mv = $&offset_vout_low_mv"

* response to 50 mV of overdrive on the outer thresholds
meas tran high_set_s when v(vc_high)=0.9 rise=1 from=82u
meas tran low_set_s when v(vc_low)=0.9 rise=1 from=84u
let response_high_ns = (high_set_s - 82e-6) * 1e9
let response_low_ns = (low_set_s - 84e-6) * 1e9
echo "response_high_ns = $&response_high_ns"
echo "response_low_ns = $&response_low_ns"

* power, bias current included
meas tran supply_a avg i(vdd) from=1u to=79u
meas tran raw_vdd find v(vdd) at=1u
let power_mw = -supply_a * raw_vdd * 1e3
echo "power_mw = $&power_mw"
.endc
.end
