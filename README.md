# Bietap

Bietap is an eight-phase delay-locked loop for the clock and strobe timing of a DDR memory interface, designed at transistor level on SKY130 at 1.8 V. It takes a 250 to 500 MHz reference (400 MHz for DDR-800) and puts out eight taps, tap k at kT/8, so that tap 2 is the quarter-cycle DQS shift. The line is built from pseudo-differential, cross-coupled pseudo-NMOS stages with a controlled pull-up and a two-bit band of switched MIM loads, after "Delay-Locked Loop Offering a 112 GHz Phase Density for a Time-Interleaved Analog-to-Digital Converter" (chapters 3 and 4).

```
 ref ─► reference_receiver ─┬─► refc ──► missing_edge_detector ─► los ─┬─► pump freeze, gate clear
                            │            divide_by_8 ─► clk_div8        └─► logic reset
                            └─► stage 0 ─► stage 1 ─ ... ─► stage 8 ─► stage 9 (dummy)
                                 tap 0      tap 1            tap 8      each tap: band MIMs, tap_receiver
   c0 ──► pfd ◄── c8 (enable retimed on c5)    c1 c2 c3 c5 c6 ──► lock_guard (clocked from c0) ─► logic
           └► up/dn ─► charge_pump ─► vctrl ◄── loop_filter (MIM, preset to vmid)
                                        └──► vctrl_monitor ─► vc_low, vc_high ─► logic
   c1..c8 ─► output_gate (tap or refc, glitch-free) ─► output_buffer ─► out1..out8 (100 fF)
   vctrl ─► line_bias (vctrl to pull-up current, res_high_po) ─► pbias ─► every stage's pull-up
   bias_generator (res_high_po reference) ─► pump, timer and monitor currents, vmid, thresholds
   bietap_control (rtl/, clk_div8) ─► band[1:0], preset, pd_en, hold, inner, en_tap, en_ref
```

## Results

Every analog block is a transistor circuit in circuits/, and the control logic is synthesisable SystemVerilog in rtl/. The closed-loop benches drive the logic's pins as the logic would hold them, and the loop model (model/) closes the Verilated logic around block figures measured at each corner. The transistor figures below are from the schematic, with junction areas and estimated wire loads (the kit's standard cells from their plain netlists, except on the power bench, signoff/pending kit_pin_layout_charge), and the model figures from the model bench, all in the CI run recorded in runs/ci.txt unless a row names another run. The delay-line layout, the logic's flow, the jitter estimates and the integration package are not built yet, and every row that waits for them is listed in signoff/pending.

The outputs are glitch-free by construction. Each output gate retimes its tap enable, closed by los, through two regenerative flip-flops of our own on its tap's falling edges, and one reference_enable does the same on refc for the reference path, which it gates once for all nine gates. An enable therefore changes only while its input is low, with a whole period for the first flip-flop to resolve (MTBF on the retime bench). A reference that stops high is closed by the detector's backstop, which clears a path only while its input is still high. The line has a leading stage, and c0 carries the same gate and pins as c1 to c8, so tap 0 is driven and loaded as every other tap. What stays open from that work is in signoff/pending (tap0_guard_clock, retime_clock_edges, flop_power_up, pulse_limit_ceiling), and doc/blocks/power.md has the power by block.

| Figure | Row | Limit | tt | ss_hot | ff_cold | Source |
|---|---|---|---|---|---|---|
| lock.locked | lock_typical, lock_corners | 1 | 1 | 1 | 1 | schematic |
| lock.phase_error_ps | static_phase_error | under 30 ps | 5.36 | 8.88 | 11.07 | schematic |
| lock.duty2_pct | tap2_duty | 47 to 53% | 51.05 | 51.72 | 50.09 | schematic |
| lock.power_mw | power | under 10 mW at tt | 9.297 | 7.304 | 10.127 | schematic |
| power.worst_mw | power_modes, the project's own | under 10 mW at tt | 9.759 (bypass) | | | schematic, kit cells from layout, logic from its netlist |
| line.f_low_mhz | coverage_low | at most 250 MHz | 181.3 | 150.4 | 225.7 | schematic |
| line.f_high_mhz | coverage_high | at least 500 MHz | 597.9 | 519.4 | 691.1 | schematic |
| line.overlap_pct | band_overlap | at least 10% | 38.2 | 28.2 | 45.0 | schematic |
| spacing.spacing_error_ps | tap_spacing, pending | under 19 ps in 20 samples | 8.93 to 31.10, five samples over | | | schematic |
| spacing_nominal.spacing_error_ps | systematic_spacing, the project's own | at most 1 ps | 0.91 | 0.83 | 0.82 | schematic |
| model.bandwidth_mhz | bandwidth | 4 to 25 MHz | 5.94 to 9.36 | 6.45 | 5.19 to 12.95 | model |
| model.coldstart_us | cold_start | under 5 µs | 2.01 | 2.22 | 2.33 | model |
| model.harmonic_locks | harmonic_lock | 0 | 0 | 0 | 0 | model |
| model.los_flag_ns | los_flag_model | under 20 ns | 12.35 | 16.81 | 9.03 | model |
| model.min_pulse_pct | los_pulse_model | at least 40% | 50.0 | 47.0 | 49.6 | model |
| agreement.step_error_pct | model_agreement | under 20% | 11.52 | 16.85 | 9.24 | model against schematic |
| gates.los_flag_ns, 250/400/500 MHz | los_flag_gates | under 20 ns | 12.35, 12.30, 12.18 | 16.53, 16.50, 16.95 | 8.86, 8.94, 9.08 | schematic |
| gates.min_pulse_pct, 250/400/500 MHz | los_pulse_gates | at least 40% | 43.60, 48.11, 47.61 | 47.65, 47.29, 45.72 | 40.43, 48.51, 48.46 | schematic |
| logic.failures, logic.cases | logic_bench, logic_cases | 0, at least 10 | 0 of 327 over the three corners' parameters | | | model and logic |
| reset.unknown_outputs | logic_reset | 0 | 0 | | | logic (Icarus) |
| los_return.min_pulse_pct, 250/400/500 MHz | los_return_pulse and los_return_pulse_cold, the project's own | at least 40% | 49.28, 49.32, 49.30 | 49.59, 49.68, 49.76, and 48.74, 48.14, 47.93 at −40 °C | 49.41, 49.19, 48.96 | schematic |
| retime.mtbf_years (tau_ps) | retime_mtbf and retime_mtbf_cold, the project's own | at least 1000 years | 7.7e19 (22.73) | 8.8e7 (33.03), and 8.4e9 (32.58) at −40 °C | 2.0e32 (17.45) | schematic |

The static phase error figures above are without device mismatch. With device mismatch the static phase error exceeds 30 ps in some samples.

rst_n must be held low for at least 2 µs after vdd is within its range and the reference runs, and the cold-start figures (model.coldstart_us above and the logic's cold-start timing in doc/blocks/logic.md) are timed from its release. Until line_bias has settled the line runs slow, and at 500 MHz at the slow corners, where band 0 alone holds the rate, a slow line reads above the guard window and the search ends in cal_fail. The startup bench (search blocks on transistors from a 10 ns supply ramp, the logic in co-simulation, schematic, outside CI) ends in cal_fail with a release 0.1 or 0.5 µs after the ramp and locks with 1 µs at ss, 1.71 V, 125 °C and −40 °C, 500 MHz (runs/startup_hold.txt, `make startup-hold`), and with the stated 2 µs it locks at both temperatures at 250 and 500 MHz, 0.84 µs (500 MHz) and 1.35 to 1.37 µs (250 MHz) after the release (runs/startup.txt, `make startup`).

The power bench judges the worst of locked, bypass and hold with the kit cells extracted from their layouts and the control logic's power from its synthesized netlist: 9.508, 9.567 and 9.414 mW for the core and 0.192 mW for the logic at tt, so 9.759 mW in bypass (doc/blocks/power.md). The lock bench, on the kit's plain cell netlist, reads 9.297 mW locked, and ff_cold draws 10.127 mW there, where no row applies. The shortest gate-bench pulses, 40.43% at ff_cold and 43.60% at tt, both at 250 MHz, come from the bench's stand-in for the logic, which moves the band 1 ns after los while the gates still pass the returning pulse; the logic itself waits for the gates to close (signoff/pending, gates_los_reaction). The mismatch draws of the spacing samples follow the order of the devices in the netlist, and the five misses (31.10, 26.41, 26.34, 26.08 and 19.93 ps in samples 13, 19, 10, 5 and 3) are those of the run recorded in runs/ci.txt. The model's agreement at ss_hot reads 16.85% against 8.89% in the CI run before the line's end stages were halved, with its core run twice because the first run started over 10 ps from its settled error; that move is not traced.

Each lock run picks its band at vmid as the logic's search does, walking from band 1 on the core's own guard readings, starts from a preset of at least T/8 and stops once the error has settled. The rate bench ran bietap_core at 34.8 ns per CPU minute at tt right after the CI run, with nothing else running (runs/rate.txt).

At the four crossings (ss at 1.71 V and −40 °C, ff at 1.71 V and 125 °C, tt with passives high and low) the lock, model, spacing (without mismatch), line, return sweep, gates and agreement benches were run by hand outside CI on the circuits of 9d4e11b (runs/core_crossings.txt, runs/line_crossings.txt, runs/return_crossings.txt, runs/loop_crossings.txt). The loop locks everywhere with 2.53 to 15.90 ps of phase error and 50.43 to 50.95% duty on tap 2 (schematic), the systematic spacings stay within 0.72 to 0.81 ps of T/8, the line covers 136.6 to 668.3 MHz with 32.0 to 43.9% overlap, the model's bandwidth is 5.18 to 15.95 MHz and its cold start 2.23 to 2.87 µs (model), the return sweep keeps every pulse at 47.93% or more, and the gates bench flags loss of reference in 9.81 to 16.15 ns with no pulse under 41.53% (schematic). Two points there are open (signoff/pending): the agreement bench stops at ss, 1.71 V, −40 °C, where the model settles 26.59 ps from lock (agreement_crossings), and the line's guard-window margin is 8.39 to 9.22% at three crossings against the plan's 10% (line_window_margin). Every block testbench was run at the crossings earlier (runs/crossings.txt, runs/gates_crossings.txt), and those of the changed blocks again for this change (doc/blocks/). On the present circuits, with the line's end stages at half current and the replica pins, the lock and spacing benches and the line's block benches were run again at the crossings (runs/line_ends_crossings.txt): the loop locks everywhere with 0.08 to 13.99 ps of phase error and 50.49 to 50.96% duty on tap 2, and the systematic spacings are 0.48 to 0.84 ps except 1.13 ps at ff, 1.71 V, 125 °C, which is listed (spacing_nominal_ff_hot_low).

![Lock transient at tt](doc/lock_transient_tt.png)

The block testbenches print their own figures (`make blocks`). doc/blocks/ describes each block with its figures and the command that made them, doc/design_notes.md keeps the failures met on the way, doc/design_review.rst the review findings with the test that covers each, and runs/ the recorded CI run and the crossings.

## Commands

| Command | What it does |
|---|---|
| `make lock` | Runs the lock bench at tt (`CORNER=ss_hot` for another corner) and prints its figures. |
| `make check` | The test command. Builds everything from source, runs the unit tests and the logic's lint, synthesis and sanity testbench, then `signoff run` on each configuration in signoff/, and prints signoff/pending. It fails on SIGNOFF FAIL or ERROR. CI runs it through .ci/run. Its last recorded run (runs/ci.txt, commit ed115f3) took 52 minutes of wall time and 277.1 CPU minutes of benches on 8 cores with nothing else running, over the plan's 40 minutes and 150 CPU minutes (signoff/pending, ci_budget), and ended SIGNOFF OPEN with every failing row on the pending list. |
| `make test` | Unit tests of the C++ measurement code, the loop model and the agreement metric, the spacing measurement, the retime fit, the arbiter fit, the CI record's CPU table, and the logic bench's refusal of stale parameter files. |
| `make logic-parameters` | Runs the model bench at tt, ss_hot and ff_cold and copies its parameter files into tests/cases/logic/, each with its generator and a digest of circuits/. The logic bench refuses a file whose digest does not match, so run it after any change to a circuit. |
| `make rtl` | Verilator lint, Yosys synthesis to sky130_fd_sc_hd with a latch check, and the Icarus sanity testbench of the logic. |
| `make reset` | The Icarus reset test of the logic, outside signoff. |
| `make -C model logic` | Builds and runs the logic bench around the model. |
| `make blocks` | Every block testbench at one corner, outside CI. |
| `make kit-cells` | Extracts the kit cells that circuits/ uses, and buf_2, from their Magic layouts into build/kit/ for the power bench. Part of `make all`. |
| `benches/power/split [--extracted] CORNER BAND VCTRL MODE` | Supply power of bietap_core by block in locked or bypass mode, with the kit's plain cell netlist or the extracted cells, outside CI (doc/blocks/power.md). |
| `make rate` | ngspice's rate on bietap_core at one corner, recorded in runs/rate.txt. |
| `make startup` | The startup bench (search blocks from a supply ramp, the logic in co-simulation) with the stated 2 µs hold at ss, 1.71 V, 125 °C and −40 °C, 250 and 500 MHz, outside CI, recorded in runs/startup.txt (`STARTUP_JOBS=4` runs the points in parallel, about 70 to 80 CPU minutes each). |
| `make startup-hold` | The same bench at ss, 1.71 V, 125 °C and −40 °C and 500 MHz with holds of 0.1, 0.5 and 1 µs, outside CI, recorded in runs/startup_hold.txt. |
| `make crossings` | Every block testbench at the four crossings (ss at 1.71 V and −40 °C, ff at 1.71 V and 125 °C, tt with passives high and low), into runs/crossings/. Not run in CI. |
| `make tables` | gm/ID, current density, ft, intrinsic gain and delay tables at tt. |
| `make plots RUN=...` | The lock transient plot from the last `make lock` (needs matplotlib, which CI does not use). |

## Tools

The project needs ngspice 45, Magic, OpenSTA (sta), the SKY130 kit under `PDK_ROOT` (sky130A), g++ with C++17, GNU make, python3 with numpy, Verilator, Yosys with read_slang, Icarus Verilog, patch, and `signoff`, the project's sign-off command. `signoff run signoff/bietap.toml` judges every row of the specification at the tt, ss_hot and ff_cold corners. Its last line is the verdict, and only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list, which is the state of the project until the whole specification is built.
