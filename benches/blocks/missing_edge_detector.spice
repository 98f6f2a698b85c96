Missing-edge detector testbench: 400 MHz stops high and low, 250 MHz clocking and stop, restarts
.include corner.spice
.include cells.spice
.option method=gear klu

VDD vdd 0 {vdd}
VDRV vdrv 0 {vdd}

* refc stand-in: 50 ohm source with 50 ps edges into two inverters
* 400 MHz from 1 ns, stop high after the edge at 38.5 ns, restart at 88.5 ns,
* stop low after the edge at 117.25 ns, 250 MHz from 167.25 ns, stop high after
* the edge at 211.25 ns, 250 MHz again from 261.25 ns. Each stop is 50 ns, past
* the backstop at every corner.
VCLK clksource 0 pwl(
+ 0n 0 1n 0 1.05n {vdd} 2.25n {vdd} 2.3n 0 3.5n 0
+ 3.55n {vdd} 4.75n {vdd} 4.8n 0 6n 0 6.05n {vdd} 7.25n {vdd}
+ 7.3n 0 8.5n 0 8.55n {vdd} 9.75n {vdd} 9.8n 0 11n 0
+ 11.05n {vdd} 12.25n {vdd} 12.3n 0 13.5n 0 13.55n {vdd} 14.75n {vdd}
+ 14.8n 0 16n 0 16.05n {vdd} 17.25n {vdd} 17.3n 0 18.5n 0
+ 18.55n {vdd} 19.75n {vdd} 19.8n 0 21n 0 21.05n {vdd} 22.25n {vdd}
+ 22.3n 0 23.5n 0 23.55n {vdd} 24.75n {vdd} 24.8n 0 26n 0
+ 26.05n {vdd} 27.25n {vdd} 27.3n 0 28.5n 0 28.55n {vdd} 29.75n {vdd}
+ 29.8n 0 31n 0 31.05n {vdd} 32.25n {vdd} 32.3n 0 33.5n 0
+ 33.55n {vdd} 34.75n {vdd} 34.8n 0 36n 0 36.05n {vdd} 37.25n {vdd}
+ 37.3n 0 38.5n 0 38.55n {vdd} 88.5n {vdd} 88.55n 0 89.75n 0
+ 89.8n {vdd} 91n {vdd} 91.05n 0 92.25n 0 92.3n {vdd} 93.5n {vdd}
+ 93.55n 0 94.75n 0 94.8n {vdd} 96n {vdd} 96.05n 0 97.25n 0
+ 97.3n {vdd} 98.5n {vdd} 98.55n 0 99.75n 0 99.8n {vdd} 101n {vdd}
+ 101.05n 0 102.25n 0 102.3n {vdd} 103.5n {vdd} 103.55n 0 104.75n 0
+ 104.8n {vdd} 106n {vdd} 106.05n 0 107.25n 0 107.3n {vdd} 108.5n {vdd}
+ 108.55n 0 109.75n 0 109.8n {vdd} 111n {vdd} 111.05n 0 112.25n 0
+ 112.3n {vdd} 113.5n {vdd} 113.55n 0 114.75n 0 114.8n {vdd} 116n {vdd}
+ 116.05n 0 117.25n 0 117.3n {vdd} 118.5n {vdd} 118.55n 0 167.25n 0
+ 167.3n {vdd} 169.25n {vdd} 169.3n 0 171.25n 0 171.3n {vdd} 173.25n {vdd}
+ 173.3n 0 175.25n 0 175.3n {vdd} 177.25n {vdd} 177.3n 0 179.25n 0
+ 179.3n {vdd} 181.25n {vdd} 181.3n 0 183.25n 0 183.3n {vdd} 185.25n {vdd}
+ 185.3n 0 187.25n 0 187.3n {vdd} 189.25n {vdd} 189.3n 0 191.25n 0
+ 191.3n {vdd} 193.25n {vdd} 193.3n 0 195.25n 0 195.3n {vdd} 197.25n {vdd}
+ 197.3n 0 199.25n 0 199.3n {vdd} 201.25n {vdd} 201.3n 0 203.25n 0
+ 203.3n {vdd} 205.25n {vdd} 205.3n 0 207.25n 0 207.3n {vdd} 209.25n {vdd}
+ 209.3n 0 211.25n 0 211.3n {vdd} 261.25n {vdd} 261.3n 0 263.25n 0
+ 263.3n {vdd} 265.25n {vdd} 265.3n 0 267.25n 0 267.3n {vdd} 269.25n {vdd}
+ 269.3n 0 271.25n 0 271.3n {vdd} 273.25n {vdd} 273.3n 0 275.25n 0
+ 275.3n {vdd} 277.25n {vdd} 277.3n 0 279.25n 0 279.3n {vdd} 281.25n {vdd}
+ 281.3n 0 283.25n 0 283.3n {vdd} 285.25n {vdd} 285.3n 0 287.25n 0
+ 287.3n {vdd} 289.25n {vdd} 289.3n 0 291.25n 0 291.3n {vdd} 293.25n {vdd}
+ 293.3n 0)
RSRC clksource clkin 50
XDRV1 clkin 0 0 vdrv vdrv clkmid sky130_fd_sc_hd__inv_1
XDRV2 clkmid 0 0 vdrv vdrv clk sky130_fd_sc_hd__inv_2
* the second inverter restores the polarity of the source
* Timer current and trip point from the bias generator, on its own supply so
* that power_mw is the detector's alone. The unused outputs end in diodes.
VBIAS vbias 0 {vdd}
XBIAS ibias_cp ibias_amp ibias vmon vout_low vin_low vmid vin_high vout_high vbias 0 bias_generator
XTCP ibias_cp ibias_cp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTAMP ibias_amp ibias_amp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTMON vmon vmon 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

XDUT clk ibias vout_high los backstop vdd 0 missing_edge_detector
CLOAD los 0 10f
* eight gate pins and their wire
CBACKSTOP backstop 0 40f

.tran 5p 300n

.control
run

* flag delay from the last rising edge at the block input, each stop case
meas tran edge_a when v(clk)=0.9 rise=1 from=38.4n
meas tran flag_a when v(los)=0.9 rise=1 from=38.4n
meas tran trip_a when v(xdut.expired)=0.9 rise=1 from=38.4n
meas tran edge_b when v(clk)=0.9 rise=1 from=117.2n
meas tran flag_b when v(los)=0.9 rise=1 from=117.2n
meas tran edge_c when v(clk)=0.9 rise=1 from=211.2n
meas tran flag_c when v(los)=0.9 rise=1 from=211.2n
let flag_stop_high_400_ns = (flag_a - edge_a) * 1e9
let flag_stop_low_400_ns = (flag_b - edge_b) * 1e9
let flag_stop_high_250_ns = (flag_c - edge_c) * 1e9
let los_flag_ns = max(flag_stop_high_400_ns, max(flag_stop_low_400_ns, flag_stop_high_250_ns))
let timeout_ns = (trip_a - edge_a) * 1e9
echo "flag_stop_high_400_ns = $&flag_stop_high_400_ns"
echo "flag_stop_low_400_ns = $&flag_stop_low_400_ns"
echo "flag_stop_high_250_ns = $&flag_stop_high_250_ns"
echo "los_flag_ns = $&los_flag_ns"
echo "timeout_ns = $&timeout_ns"

* backstop from the last rising edge of each stop high, and its release on
* the returning falling edge
meas tran backstop_a when v(backstop)=0.9 rise=1 from=38.4n
meas tran backstop_c when v(backstop)=0.9 rise=1 from=211.2n
let backstop_stop_high_400_ns = (backstop_a - edge_a) * 1e9
let backstop_stop_high_250_ns = (backstop_c - edge_c) * 1e9
let backstop_ns = min(backstop_stop_high_400_ns, backstop_stop_high_250_ns)
let backstop_ratio = backstop_stop_high_400_ns / timeout_ns
echo "backstop_stop_high_400_ns = $&backstop_stop_high_400_ns"
echo "backstop_stop_high_250_ns = $&backstop_stop_high_250_ns"
echo "backstop_ns = $&backstop_ns"
echo "backstop_ratio = $&backstop_ratio"
meas tran fall_a when v(clk)=0.9 fall=1 from=88.4n
meas tran released_a when v(backstop)=0.9 fall=1 from=88.4n
meas tran fall_c when v(clk)=0.9 fall=1 from=261.2n
meas tran released_c when v(backstop)=0.9 fall=1 from=261.2n
let backstop_release_ps = max(released_a - fall_a, released_c - fall_c) * 1e12
echo "backstop_release_ps = $&backstop_release_ps"

* The flag must clear within the low phase at 500 MHz, so that backstop cannot
* follow the next rising edge while the backstop timer is still tripped.
meas tran flag_cleared_a when v(xdut.stopped_high)=0.9 fall=1 from=88.4n
meas tran flag_cleared_c when v(xdut.stopped_high)=0.9 fall=1 from=261.2n
let flag_clear_ps = max(flag_cleared_a - fall_a, flag_cleared_c - fall_c) * 1e12
echo "flag_clear_ps = $&flag_clear_ps"

* A stop low trips the backstop timer but must leave backstop low, also
* through the returning rising edge that recharges the timer.
meas tran trip_b when v(xdut.backstop_trip)=0.9 rise=1 from=117.2n
let backstop_trip_stop_low_ns = (trip_b - edge_b) * 1e9
echo "backstop_trip_stop_low_ns = $&backstop_trip_stop_low_ns"
meas tran backstop_low_peak max v(backstop) from=117.2n to=185n
echo "backstop_stop_low_peak_v = $&backstop_low_peak"
meas tran flag_low_peak max v(xdut.stopped_high) from=125n to=185n
echo "flag_stop_low_peak_v = $&flag_low_peak"

* los width from the first returning edge, in periods
meas tran back_b when v(clk)=0.9 rise=1 from=89.7n
meas tran clear_b when v(los)=0.9 fall=1 from=89.7n
meas tran back_c when v(clk)=0.9 rise=1 from=167.2n
meas tran clear_c when v(los)=0.9 fall=1 from=167.2n
meas tran back_d when v(clk)=0.9 rise=1 from=263.2n
meas tran clear_d when v(los)=0.9 fall=1 from=263.2n
let width_400_periods = (clear_b - back_b) / 2.5e-9
let width_250_stop_low_periods = (clear_c - back_c) / 4e-9
let width_250_stop_high_periods = (clear_d - back_d) / 4e-9
echo "return_width_400_periods = $&width_400_periods"
echo "return_width_250_after_low_periods = $&width_250_stop_low_periods"
echo "return_width_250_after_high_periods = $&width_250_stop_high_periods"
let los_width_periods = min(width_400_periods, min(width_250_stop_low_periods, width_250_stop_high_periods))
echo "los_width_periods = $&los_width_periods"

* los and backstop must stay low while clocks run, from the third edge of each burst
meas tran run_a max v(los) from=8n to=40n
meas tran run_b max v(los) from=98n to=119n
meas tran run_c max v(los) from=180n to=213n
meas tran run_d max v(los) from=276n to=295n
meas tran stop_a max v(backstop) from=8n to=40n
meas tran stop_b max v(backstop) from=98n to=119n
meas tran stop_c max v(backstop) from=180n to=213n
meas tran stop_d max v(backstop) from=276n to=295n
let false_flags = (run_a gt 0.9) + (run_b gt 0.9) + (run_c gt 0.9) + (run_d gt 0.9)
let false_flags = false_flags + (stop_a gt 0.3) + (stop_b gt 0.3) + (stop_c gt 0.3) + (stop_d gt 0.3)
echo "false_flags = $&false_flags"
meas tran lowest_timer_400 min v(xdut.timer) from=8n to=38n
meas tran lowest_timer_250 min v(xdut.timer) from=180n to=211n
echo "timer_low_400_v = $&lowest_timer_400"
echo "timer_low_250_v = $&lowest_timer_250"

* power while clocking at 400 MHz, bias current included
meas tran supply_a avg i(vdd) from=8n to=38n
meas tran raw_vdd find v(vdd) at=10n
let power_mw = -supply_a * raw_vdd * 1e3
echo "power_mw = $&power_mw"
.endc
.end
