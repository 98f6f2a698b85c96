Missing-edge detector testbench: 400 MHz stops high and low, 250 MHz clocking and stop, restarts
.include corner.spice
.include cells.spice
.option method=gear klu

VDD vdd 0 {vdd}
VDRV vdrv 0 {vdd}

* refc stand-in: 50 ohm source with 50 ps edges into two inverters
* 400 MHz from 1 ns, stop high after the edge at 38.5 ns, restart at 74.75 ns,
* stop low after the edge at 102.25 ns, 250 MHz from 137.25 ns, stop high after
* the edge at 181.25 ns, 250 MHz again from 218.25 ns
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
+ 37.3n 0 38.5n 0 38.55n {vdd} 73.5n {vdd} 73.55n 0 74.75n 0
+ 74.8n {vdd} 76n {vdd} 76.05n 0 77.25n 0 77.3n {vdd} 78.5n {vdd}
+ 78.55n 0 79.75n 0 79.8n {vdd} 81n {vdd} 81.05n 0 82.25n 0
+ 82.3n {vdd} 83.5n {vdd} 83.55n 0 84.75n 0 84.8n {vdd} 86n {vdd}
+ 86.05n 0 87.25n 0 87.3n {vdd} 88.5n {vdd} 88.55n 0 89.75n 0
+ 89.8n {vdd} 91n {vdd} 91.05n 0 92.25n 0 92.3n {vdd} 93.5n {vdd}
+ 93.55n 0 94.75n 0 94.8n {vdd} 96n {vdd} 96.05n 0 97.25n 0
+ 97.3n {vdd} 98.5n {vdd} 98.55n 0 99.75n 0 99.8n {vdd} 101n {vdd}
+ 101.05n 0 102.25n 0 102.3n {vdd} 103.5n {vdd} 103.55n 0 137.25n 0
+ 137.3n {vdd} 139.25n {vdd} 139.3n 0 141.25n 0 141.3n {vdd} 143.25n {vdd}
+ 143.3n 0 145.25n 0 145.3n {vdd} 147.25n {vdd} 147.3n 0 149.25n 0
+ 149.3n {vdd} 151.25n {vdd} 151.3n 0 153.25n 0 153.3n {vdd} 155.25n {vdd}
+ 155.3n 0 157.25n 0 157.3n {vdd} 159.25n {vdd} 159.3n 0 161.25n 0
+ 161.3n {vdd} 163.25n {vdd} 163.3n 0 165.25n 0 165.3n {vdd} 167.25n {vdd}
+ 167.3n 0 169.25n 0 169.3n {vdd} 171.25n {vdd} 171.3n 0 173.25n 0
+ 173.3n {vdd} 175.25n {vdd} 175.3n 0 177.25n 0 177.3n {vdd} 179.25n {vdd}
+ 179.3n 0 181.25n 0 181.3n {vdd} 216.25n {vdd} 216.3n 0 218.25n 0
+ 218.3n {vdd} 220.25n {vdd} 220.3n 0 222.25n 0 222.3n {vdd} 224.25n {vdd}
+ 224.3n 0 226.25n 0 226.3n {vdd} 228.25n {vdd} 228.3n 0 230.25n 0
+ 230.3n {vdd} 232.25n {vdd} 232.3n 0 234.25n 0 234.3n {vdd} 236.25n {vdd}
+ 236.3n 0 238.25n 0 238.3n {vdd} 240.25n {vdd} 240.3n 0 242.25n 0
+ 242.3n {vdd} 244.25n {vdd} 244.3n 0 246.25n 0 246.3n {vdd} 248.25n {vdd}
+ 248.3n 0)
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

XDUT clk ibias vout_high los vdd 0 missing_edge_detector
CLOAD los 0 10f

.tran 5p 255n

.control
run

* flag delay from the last rising edge at the block input, each stop case
meas tran edge_a when v(clk)=0.9 rise=1 from=38.4n
meas tran flag_a when v(los)=0.9 rise=1 from=38.4n
meas tran trip_a when v(xdut.expired)=0.9 rise=1 from=38.4n
meas tran edge_b when v(clk)=0.9 rise=1 from=102.2n
meas tran flag_b when v(los)=0.9 rise=1 from=102.2n
meas tran edge_c when v(clk)=0.9 rise=1 from=181.2n
meas tran flag_c when v(los)=0.9 rise=1 from=181.2n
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

* los width from the first returning edge, in periods
meas tran back_b when v(clk)=0.9 rise=1 from=74.7n
meas tran clear_b when v(los)=0.9 fall=1 from=74.7n
meas tran back_c when v(clk)=0.9 rise=1 from=137.2n
meas tran clear_c when v(los)=0.9 fall=1 from=137.2n
meas tran back_d when v(clk)=0.9 rise=1 from=218.2n
meas tran clear_d when v(los)=0.9 fall=1 from=218.2n
let width_400_periods = (clear_b - back_b) / 2.5e-9
let width_250_stop_low_periods = (clear_c - back_c) / 4e-9
let width_250_stop_high_periods = (clear_d - back_d) / 4e-9
echo "return_width_400_periods = $&width_400_periods"
echo "return_width_250_after_low_periods = $&width_250_stop_low_periods"
echo "return_width_250_after_high_periods = $&width_250_stop_high_periods"
let los_width_periods = min(width_400_periods, min(width_250_stop_low_periods, width_250_stop_high_periods))
echo "los_width_periods = $&los_width_periods"

* los must stay low while clocks run, from the third edge of each burst
meas tran run_a max v(los) from=8n to=40n
meas tran run_b max v(los) from=83n to=104n
meas tran run_c max v(los) from=150n to=183n
meas tran run_d max v(los) from=231n to=250n
let false_flags = (run_a gt 0.9) + (run_b gt 0.9) + (run_c gt 0.9) + (run_d gt 0.9)
echo "false_flags = $&false_flags"
meas tran lowest_timer_400 min v(xdut.timer) from=8n to=38n
meas tran lowest_timer_250 min v(xdut.timer) from=150n to=181n
echo "timer_low_400_v = $&lowest_timer_400"
echo "timer_low_250_v = $&lowest_timer_250"

* power while clocking at 400 MHz, bias current included
meas tran supply_a avg i(vdd) from=8n to=38n
meas tran raw_vdd find v(vdd) at=10n
let power_mw = -supply_a * raw_vdd * 1e3
echo "power_mw = $&power_mw"
.endc
.end
