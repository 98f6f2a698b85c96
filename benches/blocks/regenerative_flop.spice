* Regenerative flip-flop testbench, power, pin loads and clock to output at the reference rate
.include corner.spice
.include cells.spice

.param period={1e-6/fref_mhz}

* supplies, the flip-flop and the kit flip-flop each on their own rail
Vdd vdd 0 {vdd}
Vflop vflop 0 {vdd}
Vkit vkit 0 {vdd}

* Clock through 50 Ohm and two kit inverters, as a tap receiver output
Vclk clk_source 0 pulse(0 {vdd} {period/4} 50p 50p {period/2-50p} {period})
Rclk clk_source clk_in 50
Xclk1 clk_in 0 0 vdd vdd clk_mid sky130_fd_sc_hd__inv_2
Xclk2 clk_mid 0 0 vdd vdd clk_drive sky130_fd_sc_hd__inv_2
Vclk_sense clk_drive clk 0
Xkit_clk1 clk_in 0 0 vdd vdd kit_clk_mid sky130_fd_sc_hd__inv_2
Xkit_clk2 kit_clk_mid 0 0 vdd vdd kit_clk sky130_fd_sc_hd__inv_2

* Data and clear as logic outputs, 1 kOhm and 100 ps edges. d rises in a high
* clock phase and falls 0.15 period ahead of a rising clock edge, so a 0 that
* raced through both latches at that edge would show as a negative clock to q.
Vdata data_source 0 pulse(0 {vdd} {5.4*period} 100p 100p {7.7*period-100p} {16*period})
Rdata data_source d_drive 1k
Vd_sense d_drive d 0
Vclear clear_source 0 pwl(0 0 1n 0 1.1n {vdd})
Rclear clear_source reset_drive 1k
Vreset_sense reset_drive reset_b 0

* the flip-flop into the next stage's d pin, as in the output gate
Xdut d clk reset_b q vflop 0 regenerative_flop
Xnext q clk_drive reset_drive q2 vdd 0 regenerative_flop
Cq q 0 2f

* kit falling-edge flip-flop on the same data, for comparison
Xkit kit_clk d_drive reset_drive 0 0 vkit vkit kit_q sky130_fd_sc_hd__dfrtn_1
Ckit_q kit_q 0 2f

.csparam tperiod={period}
.option method=trap
.tran {period/200} {22*period}

.control
run
let t = tperiod
let supply = @vdd[dc]
let mid = supply/2

* power over sixteen periods with one rise and one fall of d, then clock only
let window_start = 5*t
let window_end = 21*t
meas tran flop_current avg i(Vflop) from=$&window_start to=$&window_end
meas tran kit_current avg i(Vkit) from=$&window_start to=$&window_end
let quiet_start = 14*t
meas tran quiet_current avg i(Vflop) from=$&quiet_start to=$&window_end

* clock to output, from the falling clock edge after each d edge
let rise_from = 5.4*t
let fall_from = 13.1*t
meas tran clock_fall_set when v(clk)=$&mid fall=1 from=$&rise_from
meas tran q_rise when v(q)=$&mid rise=1 from=$&rise_from
meas tran clock_fall_clear when v(clk)=$&mid fall=1 from=$&fall_from
meas tran q_fall when v(q)=$&mid fall=1 from=$&fall_from

* q levels a period after each capture
let set_at = 7*t
let clear_at = 15*t
meas tran q_set find v(q) at=$&set_at
meas tran q_clear find v(q) at=$&clear_at

* Pin charge over one edge each. The clock edge is taken four periods in,
* where d is quiet, and reset_b over its release.
let clock_start = 4.25*t - 200p
let clock_end = 4.25*t + 800p
meas tran clock_charge integ i(Vclk_sense) from=$&clock_start to=$&clock_end
let data_start = 5.4*t - 100p
let data_end = 5.4*t + 500p
meas tran data_charge integ i(Vd_sense) from=$&data_start to=$&data_end
meas tran reset_charge integ i(Vreset_sense) from=0.9n to=1.6n

* q must move exactly twice in the window
let high = v(q) gt mid
let inside = (time gt window_start) * (time lt window_end)
let points = length(high)
let before = high[0,points-2]
let after = high[1,points-1]
let counted = inside[1,points-1]
let q_edges = mean((after ne before)*counted)*(points-1)

let power_uw = -flop_current*supply*1e6
let clock_power_uw = -quiet_current*supply*1e6
let kit_power_uw = -kit_current*supply*1e6
let clk_input_ff = clock_charge/supply*1e15
let d_input_ff = data_charge/supply*1e15
let reset_input_ff = reset_charge/supply*1e15
let clock_to_q_rise_ps = (q_rise - clock_fall_set)*1e12
let clock_to_q_fall_ps = (q_fall - clock_fall_clear)*1e12
let q_set_pct = 100*q_set/supply
let q_clear_pct = 100*q_clear/supply
print power_uw clock_power_uw kit_power_uw clk_input_ff d_input_ff reset_input_ff clock_to_q_rise_ps clock_to_q_fall_ps q_set_pct q_clear_pct q_edges
.endc
.end
