# Lock guard, output gate, output buffer and divide-by-eight

Every figure below is from the schematic with estimated wire loads, at tt (1.8 V, 25 °C), and was printed by `benches/blocks/run NAME` at tt.

## Lock guard

Five kit flip-flops (dfxtp_1) sample c1, c2, c3, c5 and c6 on the rising edge of c0. c0 reaches their clock pins through two inverters. Only the rising c0 edge samples, so the first inverter has a strong pull-down and the second a strong pull-up, and the falling edge is left slow. In lock c3 falls T/8 before c0 and c5 falls T/8 after it, so the buffer delay should be (t_setup − t_hold)/2 of the flip-flop, which centres its aperture between the two edges.

The testbench first characterises a flip-flop inside a second guard instance, with the clock slew of the real buffer. Setup is the earliest falling D edge before the clock for which Q falls within 110% of its nominal clock-to-Q, and hold is the earliest falling D edge after the clock for which Q still rises within 110% of nominal. Each is found by ten bisection steps. The taps are then made from pulse sources through 10 Ω and a kit inverter, with the source pulses widened until c1 is high for exactly T/2.

| Figure (lock_guard bench) | Value |
|---|---|
| setup_ps (falling D) | 75.95 |
| hold_ps (falling D) | −33.93 |
| setup_steps, hold_steps | 10, 10 |
| buffer_target_ps | 54.94 |
| buffer_delay_ps | 52.80 |
| q_code_lock (1, then q1 q2 q3 q5 q6), D = T | 100011 |
| q_code_short, D = 0.7T | 100001 (below) |
| q_code_long, D = 1.5T | 100110 (above) |
| c3_setup_margin_ps at 400 MHz | 293.15 |
| c5_hold_margin_ps at 400 MHz | 289.63 |
| clk_input_ff (c0 pin, with 2 fF wire) | 4.23 |
| data_input_ff (c3 pin, with 2 fF wire) | 2.92 |

Note that the clock pin is 1.3 fF heavier than a data pin. A smaller first inverter matched the pins (2.94 fF) but gave 98 ps of buffer delay.

## Output gate and output buffer

The reference path of the gate has since been delayed by about 0.8 ns and its NAND cleared directly, so that a reference returning at the timeout can never be cut into a runt. That change and the gate figures after it are in doc/blocks/los_return.md. The tap NAND has since gained a direct clear as well, which moved its rise and fall by about 3.5 ps and left its skew, duty distortion and pin load as they were. The figures below are from before both changes.

Each enable is retimed by a falling-edge kit flip-flop (dfrtn_1) on its own clock, so qt and qr change only while tap or ref is low. The combining gate is a NAND-NAND made of our own devices, with the clock on the top device of each series pair. clear drives the flip-flop resets through an inverter. The buffer is two inverters into the external 100 fF.

The gate testbench drives tap and ref from a 50 Ω source through two kit inverters, with tap a quarter period behind ref, and loads tap with a PFD-type and a guard flip-flop clock pin. The sequence is tap mode, en_tap falling, en_ref rising 4.3 periods later (bypass), then both clocks stopping high, clear asserted 8 ns after the stop as the missing-edge detector would, the clocks returning and clear released after the second rising edge of ref. Last, clear is asserted and released while ref runs, with the output low. The clocks stop and restart inside their common high phase, so the sources make no partial pulse. Every whole high pulse and low gap at the buffer output is measured.

| Figure (output_gate bench) | Value |
|---|---|
| pulses | 26 |
| min_pulse_pct | 49.75 |
| gate_rise_ps, gate_fall_ps (tap to gate output) | 99.67, 104.05 |
| gate_skew_ps | 4.38 |
| path_rise_ps, path_fall_ps (tap to buffer output, 100 fF) | 250.36, 258.41 |
| path_duty_distortion_ps (gate and buffer) | 8.05 |
| bypass_rise_ps, bypass_fall_ps (ref to gate output) | 107.95, 109.71 |
| tap_input_ff (with 2 fF wire) | 6.81 |
| ref_input_ff (with 2 fF wire) | 5.76 |
| gate_power_mw | 0.046 |

| Figure (output_buffer bench, kit inv_2 driver, 100 fF) | Value |
|---|---|
| delay_rise_ps, delay_fall_ps | 149.72, 146.47 |
| duty_distortion_ps | 3.25 |
| rise_time_ps, fall_time_ps (20 to 80%) | 82.3, 76.0 |
| power_mw at 400 MHz | 0.180 |

clear is asynchronous. Asserted while tap or ref is high in an open gate, it cuts that pulse short. The design relies on los rising only after the 7 to 17 ns timeout, when the line has stopped, and the bench covers only that case and a clear while the output is low. A gate and buffer pair takes 0.23 mW at 400 MHz, so nine of them take 2.03 mW, just over the 2.0 mW that the power budget gives gates and buffers.

## Divide-by-eight

Three TSPC toggle flip-flops, each with its inverted output fed back to its data input, divide refc by eight, and two inverters buffer clk_div8. A TSPC stage has no reset, but after one clock period its nodes are fixed by the logic (the first latch follows the fed-back output while the clock is low, and the second node precharges), so it divides from any state. The bench checks this with four more copies started from all nodes high, all at 0.9 V, and two alternating patterns, besides the measured copy that starts from 0 V.

| Figure (divide_by_8 bench) | 250 MHz | 400 MHz | 500 MHz |
|---|---|---|---|
| out_mhz | 31.25 | 50 | 62.5 |
| duty_pct | 49.74 | 49.58 | 49.48 |
| power_mw | 0.018 | 0.028 | 0.035 |
| started_copies (of 4) | 4 | 4 | 4 |

## Not run

No corner other than tt was run. The gate's duty distortion and the guard margins at ss_hot and ff_cold, and the divider's dynamic nodes at 125 °C, are still to be checked.

The design failures met on the way are kept in doc/design_notes.md.
