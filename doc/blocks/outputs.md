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

Each enable is retimed by a falling-edge kit flip-flop (dfrtn_1) on its own clock, so the tap and reference NANDs only change their enable while their clock is low. The combining gate is a NAND-NAND of our own devices, with the clock on the top device of each series stack and reset_b at the bottom, so clear closes both NANDs directly as well as through the flip-flop resets. The buffer is two inverters into the external 100 fF.

The reference is delayed inside the gate by about 0.85 ns at tt, so that a los raised against a returning edge closes the reference NAND before that edge arrives (doc/blocks/los_return.md). A gated input stage passes refc only while en_ref or the retimed ref_on is high, so the delay draws nothing in locked mode. Six equal stacked stages follow it, each with two 0.42 µm nfets and two 1.2 µm pfets in series at minimum length, then a 0.65/1.3 µm inverter makes ref_late, which clocks the reference flip-flop and feeds the reference NAND. The stacked stages replace two long-channel inverters whose delay depended on the slow edges they passed to one another, which left the bypass output at 43.7% duty at ss_hot. In an even chain of equal stages every edge sees the same rising and falling stages, so only the input stage and the last inverter can set the duty. The input stage's pfet (1.32 µm) puts its threshold near vdd/2, because refc arrives with slow edges from the reference receiver, which drives eight gate pins, the detector and the divider.

The gate testbench drives tap from a 50 Ω source through two kit inverters, with a PFD-type and a guard flip-flop clock pin on it, as a tap receiver output carries. ref comes from the reference receiver fed through 50 Ω, and refc also carries 50 fF for seven more gate ref pins, the detector and the divider. The sequence is tap mode, en_tap falling, en_ref rising 4.3 periods later (bypass), both clocks stopping high, clear asserted 8 ns after the stop as the missing-edge detector would, the clocks returning and clear released after the second rising edge of ref. Last, clear is asserted and released while ref runs, 0.15 period after a ref rising edge, where the delayed bypass output is low for any delay between a quarter and half a period. Every whole high pulse and low gap at the buffer output is measured. Bypass delays take each gate edge as the first after its own ref edge, because the delay passes half a period at ss_hot.

| Figure (`benches/blocks/run output_gate`, schematic, 400 MHz) | tt | ss_hot | ff_cold |
|---|---|---|---|
| pulses | 26 | 26 | 26 |
| min_pulse_pct | 49.32 | 48.67 | 49.69 |
| gate_rise_ps, gate_fall_ps (tap to gate output) | 103.2, 107.6 | 136.8, 138.6 | 80.5, 87.3 |
| gate_skew_ps | 4.35 | 1.84 | 6.83 |
| path_duty_distortion_ps (tap to buffer output, gate and buffer) | 8.02 | 2.26 | 9.06 |
| bypass_rise_ps, bypass_fall_ps (ref to gate output) | 955.3, 956.7 | 1333, 1327 | 721.9, 728.1 |
| bypass_duty_distortion_ps (ref to gate output) | 1.39 | 5.72 | 6.25 |
| bypass_path_distortion_ps (ref to buffer output, gate and buffer) | 1.03 | 10.36 | 5.27 |
| bypass_duty_pct (buffer output, receiver included) | 50.68 | 51.33 | 50.31 |
| tap_input_ff, ref_input_ff (with 2 fF wire) | 6.80, 4.07 | 6.82, 4.03 | 6.84, 4.10 |
| gate_power_mw (tap mode), bypass_power_mw | 0.040, 0.132 | 0.037, 0.121 | 0.044, 0.143 |

Gate and buffer stay under their 15 ps share of the duty budget on both paths. The bypass duty at the output also carries the reference receiver's own distortion of refc, which with this load is 8.7 ps at tt and 48 ps at ss_hot (a scratch deck with the receiver, eight gates, the detector and the divider, not kept). That is beyond the receiver's 10 ps share and is the larger part of the bypass duty error in the core. The crossings are in runs/gates_crossings.txt.

| Figure (output_buffer bench, kit inv_2 driver, 100 fF) | Value |
|---|---|
| delay_rise_ps, delay_fall_ps | 149.72, 146.47 |
| duty_distortion_ps | 3.25 |
| rise_time_ps, fall_time_ps (20 to 80%) | 82.3, 76.0 |
| power_mw at 400 MHz | 0.180 |

clear is asynchronous. Asserted while tap or ref is high in an open gate, it cuts that pulse short. The design relies on los rising only after the 7 to 17 ns timeout, when the line has stopped, and the bench covers only that case and a clear while the output is low. A gate and buffer pair takes 0.23 mW at 400 MHz in locked mode, so nine of them take 2.03 mW, just over the 2.0 mW that the power budget gives gates and buffers. In bypass the reference delay runs, and each gate takes 0.13 mW at tt, about 1.06 mW for the eight.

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

The gates bench (`benches/gates/run`) checks that a loss of reference, the mode changes and a reset never leave a short pulse on out1 to out8, and times the los flag. Its deck holds the reference receiver, the bias generator, the missing-edge detector, the divide-by-eight, the line and its bias, the loop filter, the nine tap receivers, and gates 1 to 8 with their buffers into 100 fF. The PFD, pump, guard and monitor are left out, and on each receiver output their flip-flop pins are replaced by the kit's pin capacitances (dfrtp_1 CLK 1.79 fF and dfxtp_1 D 1.68 fF). The dummy gate on c0 is replaced by its tap-pin capacitance (10.27 fF with the 10 fF route). With the pump gone, the filter holds vctrl until preset rises, which is also what hold does, so a hold change is the same en_tap and en_ref handoff as bypass.

Each deck (`benches/gates/line.spice` without the gates and buffers, and `benches/gates/gates.spice`) is loaded once into one ngspice process in pipe mode, and every run alters its sources. vctrl is set at the operating point through a 100 Ω resistor that opens before the first reference edge. The band is the one the logic's search settles in, walked from band 1 on D(vmid)/T against the window of 0.8 to 4/3, because the deck has no guard of its own. A band whose lock vctrl comes out under vin_low is then left for the faster band, as the logic leaves it once the monitor reads vctrl below its inner threshold. At ss_hot and 400 MHz that takes band 0, as the core's own guard does: band 1 sits at D/T = 1.31, inside the nominal window but read above by the core's guard, and would lock at 427.5 mV, under vin_low (522 mV). The CI run of 84c3c37 (runs/ci.txt) was made before this step and ran band 1 there (16.715 ns, 46.19%). With it, `signoff sim signoff/bietap.toml gates --corner ss_hot --at fref_mhz=400 -j 1` takes band 0 and reads 15.812 ns and 47.35%, as in the CI run before the band rule changed. The whole bench at its nine points after the change (`signoff sim signoff/bietap.toml gates -j 7`, schematic) gave the CI run's figures at the other eight and 8.447 to 16.287 ns and 46.05 to 48.90% over all nine, in 5.1 to 25.7 CPU minutes a point. The lock vctrl is found by secant steps on the light deck until c8 − c0 is within T/400 of T (at least 5 ps), at most five runs of their own. Each reading starts at the fourth front, because the first fronts after the operating point read about 8 ps short. Every case run measures c8 − c0 − T itself, and the worst is printed as line_error_ps.

Each case run pauses before the first reference edge, reads the divider's three flip-flops and places the logic's changes 0.3 ns after the clk_div8 edges that follow from that state. A check after the run confirms that every change sits just after a real clk_div8 edge.

| Run | Sequence | What it shows |
|---|---|---|
| modes | Locked, then into bypass and back in the logic's order: en_tap falls, en_ref rises two clk_div8 edges later, falls one edge after that, and en_tap rises two edges later. The reference then stops high for the low-stop flag plus 3 ns and returns. | bypass entry and exit as one sequence, the bypass duty, a high stop and the los width |
| reset | Locked in band 3 where band 3 holds T inside the guard window, else in the lock band. en_tap falls at once, and band and preset move on the third clk_div8 edge, as the logic moves them. Then the reference stops low. | a reset while locked two bands above the reset band, and the flag of a low stop |
| stop_timeout | A low stop exactly as long as the low-stop flag, so the returning edge meets the timeout. | pulses around a return at the decision |

A stop run pauses when los rises, and the logic's answer is placed 1 ns later. A run ends once los has fallen. The reset run fails unless exactly three clk_div8 edges lie between the reset and the move.

min_pulse_pct is the shortest whole high pulse or low gap on any output from the first fall of los to the end of each run, as a share of T, and it is 0 if any output leaves a rail by vdd/6 and turns back (a part pulse). los_flag_ns is the longest time from the last reference edge to los among the three stops. Neither figure is printed if a stop high gave no los, if a los never cleared, or if los rose while the reference ran.

The figures below are from `signoff sim signoff/bietap.toml gates --corner CORNER --at fref_mhz=RATE -j 1` on the schematic with estimated wire loads, before the detector's edge request was held in a latch (which lengthens the timeout by about 70 ps at tt). band is the lock band and, in brackets, the band of the reset run.

| Corner, rate | band (reset run) | line_error_ps | los_flag_ns | min_pulse_pct | CPU min |
|---|---|---|---|---|---|
| tt, 250 MHz | 2 (3) | −5.8 | 11.763 | 48.48 | 10.0 |
| tt, 400 MHz | 1 (1) | −6.1 | 11.732 | 48.13 | 7.6 |
| tt, 500 MHz | 0 (0) | −2.9 | 11.611 | 47.48 | 6.3 |
| ss_hot, 250 MHz | 2 (2) | −9.0 | 16.075 | 47.60 | 6.4 |
| ss_hot, 400 MHz | 0 (0) | −4.3 | 15.744 | 46.75 | 5.0 |
| ss_hot, 500 MHz | 0 (0) | −1.0 | 16.141 | 46.06 | 5.0 |
| ff_cold, 250 MHz | 3 (3) | 9.3 | 8.395 | 49.21 | 28.3 |
| ff_cold, 400 MHz | 1 (1) | −8.8 | 8.412 | 49.04 | 14.7 |
| ff_cold, 500 MHz | 0 (0) | −4.1 | 8.411 | 48.75 | 11.0 |

Every run gave whole pulses only and no los while the reference ran. The stop-low flag moves with how far vctrl sits below vmid when preset fires (about 2.3 ps per mV at tt, with the other sign at ff_cold), which fits the preset's charge disturbing the bias generator's ladder that also sets the detector's trip point; that has not been probed. A hand run at T/100 at tt and 500 MHz read min_pulse_pct 47.81 against 47.48 at T/50, so the bench's T/50 reads about 0.3 points low.

A run takes 5 to 10 CPU minutes at tt and ss_hot and 11 to 28 at ff_cold, against the 4 a rate of the budget. The logic's own waits (two clk_div8 cycles at bypass entry, at exit and at reset, and one cycle in bypass) are 56 periods a rate that no trim removes, about 5 CPU minutes at 250 MHz at tt. A longer maximum step saves little (T/100 costs 6% more than T/50 at 250 MHz), closing the gates saves 16%, and ff_cold costs about 4.4 CPU seconds per simulated ns against 1.3 at tt.

## Not run

The lock guard and the output gate were run at tt, ss_hot and ff_cold, and the output gate also at the crossings (runs/gates_crossings.txt). The divider was run at the three corners and at ss_cold and ff_hot_low, and the buffer on its own at tt and the four crossings (runs/crossings.txt). The gates bench was run at the four crossings at 250, 400 and 500 MHz on the same netlist, outside signoff, and every run is inside both rows (los flag 9.29 to 15.33 ns, shortest pulse 46.39 to 48.79%, no part pulses and no false flags, runs/core_crossings.txt). The PFD, pump, guard and tap receiver block benches were run at the crossings too (runs/crossings.txt).

The design failures met on the way are kept in doc/design_notes.md.
