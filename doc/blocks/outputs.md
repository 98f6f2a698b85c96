# Lock guard, output gate, output buffer and divide-by-eight

Every figure below is from the schematic with estimated wire loads, at tt (1.8 V, 25 °C) unless a table names other corners, and was printed by `benches/blocks/run NAME` at that corner.

## Lock guard

Five kit flip-flops (dfxtp_1) sample c1, c2, c3, c5 and c6 on the rising edge of c0. c0 reaches their clock pins through two inverters. Only the rising c0 edge samples, so the first inverter has a strong pull-down and the second a strong pull-up, and the falling edge is left slow. In lock c3 falls T/8 before c0 and c5 falls T/8 after it, so the buffer delay should be (t_setup − t_hold)/2 of the flip-flop, which centres its aperture between the two edges.

The testbench first characterises a flip-flop inside a second guard instance, with the clock slew of the real buffer. Setup is the earliest falling D edge before the clock for which Q falls within 110% of its nominal clock-to-Q, and hold is the earliest falling D edge after the clock for which Q still rises within 110% of nominal. Each is found by ten bisection steps. The taps are then made from pulse sources through 10 Ω and a kit inverter, with the source pulses widened until c1 is high for exactly T/2.

The bench takes its period from fref_mhz and its levels from vdd, so it runs unchanged at every corner. The figures below are from `benches/blocks/run lock_guard CORNER` at 400 MHz.

| Figure (lock_guard bench) | tt | ss_hot | ff_cold |
|---|---|---|---|
| setup_ps (falling D) | 75.39 | 111.44 | 54.17 |
| hold_ps (falling D) | −32.99 | −40.28 | −29.99 |
| setup_steps, hold_steps | 10, 10 | 10, 10 | 10, 10 |
| buffer_target_ps | 54.19 | 75.86 | 42.08 |
| buffer_delay_ps | 49.00 | 62.40 | 39.40 |
| q_code_lock (1, then q1 q2 q3 q5 q6), D = T | 100011 | 100011 | 100011 |
| q_code_short, D = 0.7T | 100001 (below) | 100001 | 100001 |
| q_code_long, D = 1.5T | 100110 (above) | 100110 | 100110 |
| c3_setup_margin_ps | 289.81 | 267.96 | 301.13 |
| c5_hold_margin_ps | 293.29 | 285.58 | 297.59 |
| clk_input_ff (c0 pin) | 2.32 | 2.29 | 2.37 |
| data_input_ff (c3 pin) | 1.00 | 0.99 | 1.02 |

The input figures carry no wire, because the guard leaves the wire of its inputs to the core's tap routes. Note that the clock pin is 1.3 fF heavier than a data pin. A smaller first inverter matched the pins but gave 98 ps of buffer delay. At ss_hot the buffer falls 13 ps short of its target, so c3 keeps 18 ps less margin than c5. Both margins stay above 265 ps at 400 MHz.

## Output gate and output buffer

Each gate passes its tap in locked mode and the reference in bypass, and it changes what it passes only while the input concerned is low. The gate itself now holds only the tap path and the output NAND. en_tap is gated with not los (an inverter and a NOR) and retimed by two stages of our regenerative flip-flop (regenerative_flop), clocked by the falling edge of the tap itself. The tap NAND takes the tap on its top device and the retimed tap_on below it. The output NAND combines the tap NAND's output with ref_b, so the gate gives tap·tap_on in locked mode and the gated reference in bypass. The buffer is two inverters into the external 100 fF.

The reference path is the same for all nine gates (the one on c0 included), because they all see refc and en_ref. So it is gated once, in reference_enable. That block gates en_ref with not los, retimes it with two flip-flops on the falling edge of refc into ref_on, buffers refc into ref_clock, and forms ref_b as the NAND of ref_clock and ref_on. A two-inverter driver (3/8 µm at the output) takes ref_b into the nine output NANDs, about 70 fF with the route. In locked mode ref_on is low and ref_b stays high, so nothing after the shared NAND switches. Only reference_enable's flip-flop clocks and its reference buffer switch with refc. The block split of the core's supply is on the Power page. In bypass the driver charges the nine NAND inputs every period, which is why reference_enable takes 0.19 to 0.25 mW in bypass against 0.05 to 0.07 mW in locked mode (table below).

| Port (output_gate) | Direction | Function |
|---|---|---|
| tap | in | tap receiver output, the clock of the tap path |
| ref_b | in | gated reference from reference_enable, high while the reference path is closed |
| en_tap | in | locked-mode enable from the logic |
| los | in | loss of reference, closes tap_on on the next falling tap edges |
| backstop | in | clears both tap stages while the tap is high |
| out | out | to the output buffer |

| Port (reference_enable) | Direction | Function |
|---|---|---|
| ref | in | refc, the retiming clock and the reference itself |
| en_ref | in | bypass enable from the logic |
| los | in | loss of reference, closes ref_on on the next falling refc edges |
| backstop | in | clears both stages while refc is high |
| ref_b | out | gated reference to the nine output NANDs |

| Port (output_buffer) | Direction | Function |
|---|---|---|
| in | in | output gate |
| out | out | output pin, 100 fF external load |

An enable or a los therefore reaches a NAND only while that NAND's clock input is low, and the first stage has a whole period to resolve before the second stage samples it. los is a synchronous disable, so it never cuts a running pulse. A reference that stops low leaves every input low and needs nothing more. A reference that stops high leaves the taps and refc high, and the retimed disable never gets a falling edge. For that case the detector raises backstop at about twice the timeout. A NAND of backstop and the path's input drives the clear of both stages, once in each gate for the tap path and once in reference_enable, so backstop clears a path only while its input is high. Both stages are cleared, so the path stays closed until its retimed enable opens it again. A returning falling edge that races the clear leaves the output low either way, because the input itself is falling. A second stage that is only partly cleared has the low half period and more to settle before the input rises again.

### Timing of ref_on

ref_on moves on a falling refc edge and must settle at the reference NAND before ref_clock rises again. ref_clock follows refc through the two-inverter reference buffer, so the hard limit is half a period plus that buffer's rising delay, and we hold ref_on to the half period alone. ref_on_rise_ns and ref_on_fall_ns run from the falling refc edge to ref_on, ref_on_slack_ns is the half period less the later of the two, and nand_margin_ns runs from ref_on to the next rise of reference_enable's own ref_clock, the edge that a late ref_on would cut.

The flip-flops take refc directly, because a two-inverter clock buffer in front of them cost 137 ps at tt. The flip-flop's q falls about 200 ps later than it rises (532 against 333 ps at tt), so the two inverters after it are skewed towards a falling ref_on. ref_on now drives only the reference NAND's lower pair inside the block. When it ran to the nine gates' NANDs it fell 1.038 ns after refc at ss, 1.71 V, −40 °C and 500 MHz, 38 ps after refc had risen again. It now falls 0.916 ns after refc there, 84 ps inside the half period and 265 ps before ref_clock rises.

All runs below are `benches/blocks/run output_gate CORNER` at 400 MHz, and `FREF_MHZ=500 benches/blocks/run output_gate CORNER` for the two 500 MHz columns, on the circuits and benches of commit 9d4e11b (schematic).

| Figure (output_gate bench) | tt | ss_hot | ff_cold | ss_cold | ff_hot_low | tt_passive_high and _low | ss_cold, 500 MHz | ss_hot, 500 MHz |
|---|---|---|---|---|---|---|---|---|
| ref_on_rise_ns, ref_on_fall_ns (falling refc to ref_on) | 0.504, 0.656 | 0.684, 0.877 | 0.388, 0.497 | 0.666, 0.905 | 0.457, 0.612 | 0.504, 0.656 | 0.673, 0.916 | 0.692, 0.886 |
| ref_on_slack_ns (half period less the later) | 0.594 | 0.373 | 0.753 | 0.345 | 0.638 | 0.594 | 0.084 | 0.114 |
| nand_margin_ns (ref_on to ref_clock rising) | 0.711 | 0.524 | 0.844 | 0.526 | 0.737 | 0.711 | 0.265 | 0.266 |

### Tap path

The tap path has no clock buffer. Its two flip-flops and the backstop clear NAND take the tap pin itself, because a buffer's two nodes switch about 15 fF a period in every gate. The tap pin is therefore the tap NAND's 1.3 µm pair, two flip-flop clock pins (1.58 fF each) and the clear NAND's 0.84/0.64 µm pair, 10.44 fF with its wire at tt. The tap NAND's lower nfet is 1.0 µm, which matches the tap rise and fall through the gate and buffer to 0.3 ps at tt. The flip-flops see the tap receiver's own edges on the loaded tap node, and reference_enable's see refc's, while the retime bench clocks the flip-flop through two kit inverters, so its MTBF figures were taken with neither of these clocks.

### Testbench

The testbench drives tap from a 50 Ω source through two kit inverters, with a PFD-type and a guard flip-flop clock pin on it, as a tap receiver output carries. ref comes from the reference receiver fed through 50 Ω, and refc carries 21 fF for the detector and the divider besides reference_enable. ref_b carries eight more gates (their taps and en_tap held low) and a 10 fF route. reference_enable sits on a supply of its own. los and backstop come through 1 kΩ with 100 ps edges. los is high for the first 2.3 periods, so both paths start closed whatever state the flip-flops power up in. The sequence is tap mode, en_tap falling, en_ref rising 3.8 periods later (bypass), both clocks stopping high with los 8 ns and backstop 16 ns after the stop, and the clocks returning with backstop and los falling on the first and second rising edges. Then los rises and falls while the bypass output runs, the gate goes back to tap mode, and the same stop is repeated there. Every whole high pulse and low gap at the buffer output after three periods is measured, and the output is read 1 ns before each return, where backstop must have closed it.

The latencies run from the enable edge to the second stage's output and lie between one and two periods plus the clock-to-output delays, depending on where the enable falls in the period. gate_power_mw is the gate alone, enable_power_mw is reference_enable, and gate_share_mw adds a ninth of the latter to the former. ref_input_ff is reference_enable's refc pin, the only reference pin left, and tap_input_ff the gate's tap pin, both with their wire. The passive crossings read the same as tt to the last digit, because neither block holds a kit resistor or capacitor.

| Figure (output_gate bench) | tt | ss_hot | ff_cold | ss_cold | ff_hot_low | tt_passive_high and _low | ss_cold, 500 MHz | ss_hot, 500 MHz |
|---|---|---|---|---|---|---|---|---|
| pulses | 28 | 27 | 28 | 28 | 28 | 28 | 27 | 27 |
| min_pulse_pct | 49.63 | 49.56 | 49.72 | 48.67 | 49.65 | 49.63 | 48.33 | 49.45 |
| gate_rise_ps, gate_fall_ps (tap to gate output) | 111.2, 107.5 | 149.4, 138.8 | 85.7, 87.0 | 145.2, 139.6 | 110.9, 104.0 | 111.2, 107.5 | 145.1, 139.6 | 149.3, 138.7 |
| gate_skew_ps | 3.72 | 10.59 | 1.32 | 5.63 | 6.86 | 3.72 | 5.53 | 10.65 |
| path_duty_distortion_ps (tap to buffer output) | 0.29 | 2.94 | 6.47 | 14.45 | 1.85 | 0.29 | 14.47 | 3.01 |
| bypass_rise_ps, bypass_fall_ps (ref to gate output) | 391.1, 376.1 | 512.8, 484.8 | 309.2, 295.7 | 509.1, 491.0 | 374.6, 355.0 | 391.1, 376.1 | 509.1, 490.1 | 512.8, 483.7 |
| bypass_duty_distortion_ps (ref to gate output) | 14.97 | 27.99 | 13.58 | 18.17 | 19.62 | 14.97 | 18.95 | 29.10 |
| bypass_path_distortion_ps (ref to buffer output) | 13.92 | 23.13 | 10.72 | 29.39 | 13.44 | 13.92 | 30.65 | 24.68 |
| bypass_duty_pct (buffer output, receiver included) | 49.84 | 50.03 | 49.72 | 48.85 | 50.04 | 49.84 | 48.49 | 49.96 |
| tap_input_ff, ref_input_ff (with wire) | 10.44, 9.12 | 10.47, 9.11 | 10.58, 9.18 | 9.90, 8.59 | 10.87, 9.52 | 10.44, 9.12 | 9.89, 8.58 | 10.48, 9.10 |
| tap_latency_ns, ref_latency_ns | 4.21, 4.13 | 4.42, 4.36 | 4.06, 3.99 | 4.42, 4.32 | 4.18, 4.09 | 4.21, 4.13 | 3.71, 3.63 | 3.70, 3.67 |
| bypass_stop_out_v, tap_stop_out_v (out before each return) | 0.000, 0.000 | 0.000, 0.000 | 0.000, 0.000 | 0.000, 0.000 | 0.000, 0.000 | 0.000, 0.000 | 0.000, 0.000 | 0.000, 0.000 |
| gate_power_mw (tap mode), bypass_power_mw | 0.080, 0.071 | 0.075, 0.066 | 0.087, 0.077 | 0.070, 0.062 | 0.089, 0.080 | 0.080, 0.071 | 0.087, 0.077 | 0.093, 0.083 |
| enable_power_mw (tap mode), enable_bypass_power_mw | 0.063, 0.218 | 0.059, 0.201 | 0.068, 0.239 | 0.054, 0.189 | 0.074, 0.221 | 0.063, 0.218 | 0.068, 0.237 | 0.073, 0.252 |
| gate_share_mw, bypass_share_mw (gate and a ninth of reference_enable) | 0.087, 0.095 | 0.081, 0.089 | 0.095, 0.104 | 0.076, 0.083 | 0.097, 0.105 | 0.087, 0.095 | 0.094, 0.103 | 0.101, 0.111 |
| CPU seconds (user and system, /usr/bin/time) | 232.8 | 204.7 | 226.5 | 217.7 | 233.5 | 213.6, 222.0 | 219.7 | 213.5 |

The bench raises en_tap again 0.15 period before a falling tap edge, where the gate returns to tap mode. In a probed copy of the bench at commit 4033f3c, tap_want rose 267 ps before that edge at ss_hot, inside the flip-flop's 295 ps setup time there (Regenerative retiming flip-flop, section Results), so the first stage took the enable one falling edge later than at tt and the run counts 27 pulses instead of 28. The 500 MHz runs also count 27, and their first stage was not probed. Either way the returning pulses are whole, because the retimed enable moves only while the tap is low.

Every pulse was whole at every point, with 48.33% at ss_cold and 500 MHz the shortest. The tap path stays within its 15 ps share of the duty budget everywhere, but ss_cold comes close with 14.4 ps (14.5 ps at 500 MHz). There the gate shortens the high time by 5.6 ps and the buffer by 8.8 ps (path less gate delays), where at ss_hot the two cancel to 2.9 ps. The reference path through reference_enable and the gate distorts the duty by up to 29 ps to the gate output (ss_hot) and 31 ps to the buffer output (ss_cold at 500 MHz), and the bypass output with the receiver included reads 48.49 to 50.04% of a period.

### Output buffer

The buffer is two inverters, 1/2.65 µm into 3/8.25 µm, into the external 100 fF. The second inverter was 4/11 µm before it was cut to three quarters, because the eight buffers drew 0.08 mW more at that size (power split bench). Its bench drives it from a 50 Ω source through two kit inv_2 inverters and reads the eighth edges, with every crossing at half the corner's supply and the edge times between 20 and 80 % of it. The bench first took fixed levels set for 1.8 V (0.9, 0.36 and 1.44 V), which read 25.9 ps of duty distortion at ss_cold and 7.98 ps at ss_hot, and now reads the supply.

| Figure (`benches/blocks/run output_buffer CORNER`, schematic, circuits of 9d4e11b) | tt | ss_hot | ff_cold | ss_cold | ff_hot_low | tt_passive_high and _low |
|---|---|---|---|---|---|---|
| delay_rise_ps, delay_fall_ps | 152.5, 149.7 | 194.2, 193.4 | 122.0, 122.0 | 196.2, 177.0 | 150.3, 153.4 | 152.5, 149.7 |
| duty_distortion_ps | 2.87 | 0.82 | 0.04 | 19.27 | 3.09 | 2.87 |
| rise_time_ps, fall_time_ps (20 to 80 %) | 103.3, 94.2 | 120.4, 129.4 | 87.4, 74.5 | 134.9, 100.1 | 101.0, 101.5 | 103.3, 94.2 |
| power_mw at 400 MHz | 0.171 | 0.155 | 0.187 | 0.153 | 0.157 | 0.171 |

A run takes about half a CPU second. At ss_cold the buffer alone distorts the duty by 19.3 ps, over the 15 ps share of gate and buffer, because its weak cold pfet makes the output rise 35 ps slower than it falls. The former 4/11 µm second inverter gave 11.0 ps there in the same bench (a copy of the tree with only that file changed). Driven by the gate in the output_gate bench the buffer adds 8.8 ps at ss_cold, and the whole tap path reads 14.45 ps, inside the share. The two benches drive the buffer differently (two kit inverters against the gate's output NAND), and the difference has not been traced.

### Earlier forms

The first gates retimed each enable with one kit flip-flop (dfrtn_1) and were cleared by los asynchronously, so a returning reference could cut a locked pulse and an enable edge had almost no time to resolve (Bietap design review, findings 25 and 26). The next form retimed both paths in every gate with two regenerative flip-flops, delayed refc by 0.8 ns so that the clear could beat a returning edge, and buffered the tap clock. The reference retiming then moved into one reference_enable for the nine gates, the reference delay went, and the tap clock buffer was dropped, which brought a gate from 0.168 to 0.095 mW at tt and 400 MHz. Up to commit 4033f3c each gate still buffered refc and held its own reference NAND, so in locked mode nine reference buffers followed refc, and ref_on ran to the nine gates as described under Timing of ref_on.

## Divide-by-eight

A ripple counter of three kit flip-flops (sky130_fd_sc_hd__dfxbp_1) divides refc by eight. Each stage feeds its Q_N back to its D and clocks the next stage, and two inverters buffer clk_div8 from the last Q. The flip-flops hold their state statically and any power-up state counts, so the divider needs no reset. The bench checks this with four more copies started from all outputs high, all at 0.9 V, and two alternating patterns, besides the measured copy that starts from 0 V. An earlier divider of TSPC stages lost its dynamic nodes at ff, 1.71 V, 125 °C and divided by four at 250 MHz (doc/design_notes.md). clk_div8 only clocks the logic, so the ripple delay through three stages does not matter.

| Figure (`benches/blocks/run divide_by_8 tt`, schematic) | 250 MHz | 400 MHz | 500 MHz |
|---|---|---|---|
| out_mhz | 31.25 | 50 | 62.5 |
| duty_pct | 49.90 | 49.84 | 49.80 |
| power_mw | 0.027 | 0.043 | 0.054 |
| started_copies (of 4) | 4 | 4 | 4 |

The same bench gives 49.7 to 49.96% duty and all four copies started at ss_hot, ff_cold, ss_cold and ff_hot_low (runs/crossings.txt).

## Gates bench

The gates bench (`benches/gates/run`) checks that a loss of reference, the mode changes and a reset never leave a short pulse on out1 to out8, and times the los flag. Its deck holds the reference receiver, the bias generator, the missing-edge detector with its backstop wired to every gate, the divide-by-eight, the line and its bias, the loop filter, the nine tap receivers, and gates 1 to 8 with their buffers into 100 fF. The PFD, pump, guard and monitor are left out, and on each receiver output their flip-flop pins are replaced by the kit's pin capacitances (dfrtp_1 CLK 1.79 fF and dfxtp_1 D 1.68 fF). The dummy gate on c0 is replaced by 13.91 fF, its tap pin with the wire (10.44 fF in the output_gate bench) and the two flip-flop pins, and the light deck (benches/gates/line.spice) carries the same tap pin on every tap. With the pump gone, the filter holds vctrl until preset rises, which is also what hold does, so a hold change is the same en_tap and en_ref handoff as bypass.

Each deck (`benches/gates/line.spice` without the gates and buffers, and `benches/gates/gates.spice`) is loaded once into one ngspice process in pipe mode, and every run alters its sources. vctrl is set at the operating point through a 100 Ω resistor that opens before the first reference edge. The band is the one the logic's search settles in, walked from band 1 on D(vmid)/T against the window of 0.8 to 4/3, because the deck has no guard of its own. A band whose lock vctrl comes out under vin_low is then left for the faster band, as the logic leaves it once the monitor reads vctrl below its inner threshold. At ss_hot and 400 MHz that takes band 0, as the core's own guard does, because band 1 sits at D/T = 1.31 and would lock under vin_low. The lock vctrl is found by secant steps on the light deck until c8 − c0 is within T/400 of T (at least 5 ps), at most five runs of their own. Each reading starts at the fourth front, because the first fronts after the operating point read about 8 ps short. Every case run measures c8 − c0 − T itself, and the worst is printed as line_error_ps.

Each case run pauses before the first reference edge and checks that the divider's three flip-flops sit at the rails. The logic moves its outputs 0.3 ns after a clk_div8 edge, and clk_div8 follows a reference edge by the divider's delay, which the band run measures. The bench places the first change 0.3 ns after the first time with that phase, which lies a whole number of periods from a real clk_div8 edge. Only the divider sees the count, so nothing else in the deck can tell the difference, and the run does not wait up to eight periods for the edge itself. The logic then waits two clk_div8 cycles at bypass entry, at exit and at reset, and one in bypass, which is 56 periods a rate. The bench waits only 4 periods at entry, exit and reset and 7 in bypass, so that the bypass duty is read over three whole periods. This is a harsher case than the logic makes, because a gate's retiming latency is at most two periods plus its buffer and clock-to-output delays (4.0 to 4.4 ns at 400 MHz in the block bench), so a gate may still be closing when the next change arrives. Every wait is a whole number of periods, so each change keeps the phase that the logic gives it, and a check after the run confirms that every change lies 0.3 ns and whole periods from a real clk_div8 edge.

| Run | Sequence | What it shows |
|---|---|---|
| modes | Locked, then en_tap falls, en_ref rises 4 periods later, falls 7 periods after that, and en_tap rises 4 periods later. The reference then stops high. 1 ns after los the logic drops en_tap and takes its reset band and preset, and the reference returns 3 ns after backstop. | bypass entry and exit, the bypass duty, a high stop closed by backstop, and the los width |
| reset | Locked in band 3 where band 3 holds T inside the guard window, else in the lock band. en_tap falls at once, and band and preset move 4 periods and 0.3 ns later, at the logic's phase. Then the reference stops low. | a reset while locked two bands above the reset band, and the flag of a low stop |
| stop_timeout | A low stop exactly as long as the low-stop flag, so the returning edge meets the timeout. | pulses around a return at the decision |
| balance (500 MHz only) | Locked, then en_tap falls once a period, with its fall bisected onto the decision of the first retiming stage of the gate whose clock edge lies nearest the logic's phase, and rises a quarter period after that edge. The first two trials, 0.4 period before and 0.1 period after the edge, must be taken low and high. After 16 bisection steps en_tap falls at the last point and stays low for three periods. | a mode change that meets a first stage at its balance point |

A stop run pauses when los rises, and the logic's answer is placed 1 ns later. A high stop then runs on until backstop rises, and every output must be low 0.1 ns before the reference returns, which shows that backstop has closed every gate. A run ends once los has fallen.

In the balance run each trial reads the first stage 0.55 period after its clock edge, and a reading between the rails ends the bisection early. The read was at 0.45 period until the stage's falling q at ss_hot (709 ps after the clock) was caught above 0.2 vdd at 500 MHz, which stopped the bench at the bracket's early end. In a trial run at tt with the first sizing of the flip-flop, a decision bisected to within 5 fs of the balance point came only 14 ps late at the T/50 step, because the step is far coarser than the regeneration. A pulse source of the deck (vgrid, which drives only its own resistor) therefore gets a corner every 5 ps from 25 ps before each trial's en_tap fall to 350 ps after its clock edge. The corners move with the fall, so that the breakpoints keep their order from trial to trial. balance_late_ps prints how much later the stage moved than at the ends of the bracket, and balance_gate the gate.

min_pulse_pct is the shortest whole high pulse or low gap on any output from the start of the checks to the end of each run, as a share of T, and it is 0 if any output leaves a rail by vdd/6 and turns back (a part pulse). The checks start where los from the operating point falls, or at the reference's second falling edge if that comes later. The gates' flip-flops power up in either state, and los from the operating point only closes them on their second falling edge, so before that an output can carry refc and its tap together. los_flag_ns is the longest time from the last reference edge to los among the three stops. Neither figure is printed if a stop high gave no los, if a los never cleared, or if los rose while the reference ran.

The figures below are from `signoff sim signoff/bietap.toml gates --corner tt,ss_hot,ff_cold -j 2` on the schematic with estimated wire loads. The runs at 250 and 400 MHz and tt at 500 MHz were made at be73e52, and ss_hot and ff_cold at 500 MHz at 2971f9e, whose grid follows the en_tap fall. ss_hot at 500 MHz gave the same figures at be73e52. band is the lock band and, in brackets, the band of the reset run. The shortest pulse is marked with the run that set it.

| Corner, rate | band (reset run) | line_error_ps | los_flag_ns | min_pulse_pct | bypass_duty_pct | balance_late_ps (gate) | CPU min |
|---|---|---|---|---|---|---|---|
| tt, 250 MHz | 2 (3) | 5.2 | 11.895 | 43.29 (stop_timeout) | 49.59 | | 10.24 |
| tt, 400 MHz | 1 (1) | −5.0 | 11.849 | 48.06 | 49.02 | | 7.45 |
| tt, 500 MHz | 0 (0) | −3.9 | 11.736 | 47.30 | 49.97 | 72.2 (6) | 8.93 |
| ss_hot, 250 MHz | 1 (1) | −1.7 | 15.937 | 48.29 | 49.85 | | 5.68 |
| ss_hot, 400 MHz | 0 (0) | −4.3 | 15.897 | 47.58 | 50.59 | | 3.81 |
| ss_hot, 500 MHz | 0 (0) | −0.9 | 16.344 | 46.27 | 50.61 | 5.3 (7) | 5.48 |
| ff_cold, 250 MHz | 3 (3) | 9.9 | 8.500 | 40.82 (stop_timeout) | 49.56 | | 12.28 |
| ff_cold, 400 MHz | 1 (1) | −8.1 | 8.533 | 48.98 | 49.48 | | 8.36 |
| ff_cold, 500 MHz | 1 (1) | −4.2 | 8.728 | 48.59 | 49.53 | 32.7 (6) | 11.58 |

With reference_enable in place of the nine gates' own reference retimers, tt at 500 MHz was run once more by `signoff sim signoff/bietap.toml gates --corner tt --at fref_mhz=500` at 655059c. It took band 0 (reset run in band 0) and read line_error_ps −9, los_flag_ns 12.302, min_pulse_pct 47.43, bypass_duty_pct 49.69 and balance_late_ps 159.2 on gate 5, with no part pulse and no false flag, in 2.37 CPU minutes against 8.93 before. The other eight points of the table are from the gates with their own reference retimers. The same command at ss_hot and 500 MHz stopped in the balance case, whose first trial (en_tap 0.4 periods before the clock edge) was not taken by the tap path's first stage. The case checks the tap path, which reference_enable leaves as it was, and the integ tree (3b91b02) stops there in the same way. Before the stop, the modes, reset and stop_timeout runs gave shortest pulses of 46.10, 46.36 and 46.26%, bypass duty 50.53 to 50.60% and los 16.74 ns after the last edge (46.08, 46.09, 46.02%, 50.43 to 50.51% and 16.72 ns on integ).

With the tap path's clock buffer removed and the balance read moved to 0.55 period (commit 4033f3c), the same command at ss_hot and 500 MHz runs through. That run's log gives band 0 (reset run in band 0), line_error_ps 12.5, los_flag_ns 17.122, min_pulse_pct 46.30, bypass_duty_pct 50.80 and balance_late_ps 243.8 on gate 7, with no part pulse and no false flag, in 2.46 CPU minutes. Its eighth trial, the sixth bisection step, left the first stage between the rails at the read, inside a bracket 31.25 ps wide, so the bisection ended there, with the stage 243.8 ps later than at the ends of the bracket. These figures were read from the run's log and the run was not repeated. No other point of the gates bench has been run on the gate without the tap clock buffer.

At the ss_cold crossing and 500 MHz, run outside signoff as `CORNER=ss_cold FREF_MHZ=500 benches/gates/run` at 2971f9e, the bench takes band 0 (reset run in band 0) and reads line_error_ps −7.7, los_flag_ns 15.236, min_pulse_pct 46.51, bypass_duty_pct 47.90 and balance_late_ps 110.3 on gate 7, in 6.46 CPU minutes. Its bypass duty is 1.9 points further from 50% than with the reference delay (49.82% in runs/core_crossings.txt), because the first inverter of the reference path moves its threshold against the slow refc edges at that corner.

Every run gave whole pulses only and no los while the reference ran, and every stop high was closed by backstop before the reference returned. The two short pulses at 250 MHz come from the stop just longer than the timeout, where the lock band is not the reset band. The returning pulses pass each gate until its second falling edge, but the bench's stand-in for the logic has already moved band and preset 1 ns after los, so those pulses come from a line whose delay is changing (out8 at ff_cold is 40.82% of a period, 3.6 ns after los). In the seven other runs the lock band is the reset band, and the same run gives 46.92 to 49.16%. The logic itself no longer moves band and preset at los: it takes los through its reset synchronizer and moves them on the third clk_div8 edge after the reference returns, after both gates have closed. With band and preset held, as the logic holds them, a copy of the bench outside the tree gave 48.78% at ff_cold and 250 MHz. The bench keeps the harsher stand-in for now, which leaves 0.67 points of margin at ff_cold and 250 MHz on the present circuits (signoff/pending, gates_los_reaction).

The balance case did not reach a true balance point at ss_hot. There the outcome changed between two en_tap times 15 fs apart while the stage decided only 5.3 ps later than at the ends of the bracket, so the step in the outcome is more likely numerical than a decision of the pair. At tt and ff_cold the stage decided 72.2 and 32.7 ps late.

The nine runs took 73.8 CPU minutes, against 102 in the CI run of 84c3c37 with the earlier gates. The waits cut from 56 to 19 periods a rate saved most at ff_cold (28.3 to 12.28 CPU minutes at 250 MHz), but the 32 regenerative flip-flops of the eight gates cost more per simulated ns than the kit flip-flops and reference delays before them, so tt at 250 and 400 MHz costs about the same as before. The balance case adds 1.7 to 3.5 CPU minutes at 500 MHz. The ff_cold run at 250 MHz is still over the 12 CPU minutes allowed for one run, and every run is over the plan's 4 a rate.

## Not run

The lock guard was run at tt, ss_hot and ff_cold. The output gate with the shared gated reference was run at the three corners and the four crossings at 400 MHz and at ss_cold and ss_hot at 500 MHz, and not at 250 MHz or at the other points at 500 MHz. The output gate figures in runs/gates_crossings.txt are from the earlier gate with the reference delay. The divider was run at the three corners and at ss_cold and ff_hot_low, and the buffer on its own at the three corners and the four crossings (the output_buffer figures in runs/crossings.txt are from an earlier buffer). With the retimed gates the gates bench was run at ss_cold at 500 MHz only. The crossing runs in runs/core_crossings.txt (los flag 9.29 to 15.33 ns, shortest pulse 46.39 to 48.79%) are from the earlier gates, and ff_hot_low, the passive crossings and ss_cold at 250 and 400 MHz have not been run with the retimed gates. The PFD, pump, guard and tap receiver block benches were run at the crossings too (runs/crossings.txt).

The design failures met on the way are kept in doc/design_notes.md.
