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

Every analog block is a transistor circuit in circuits/, and the control logic is synthesisable SystemVerilog in rtl/. The closed-loop benches drive the logic's pins as the logic would hold them, and the loop model (model/) closes the Verilated logic around block figures measured at each corner. The transistor figures below are from the schematic, with junction areas and estimated wire loads, and the model figures from the model bench, all in the CI run recorded in runs/ci.txt unless a row names another run. The delay-line layout, the logic's flow, the jitter estimates and the integration package are not built yet, and every row that waits for them is listed in signoff/pending.

The outputs are glitch-free by construction. Each output gate retimes its tap enable, closed by los, through two regenerative flip-flops of our own on its tap's falling edges, and one reference_enable does the same on refc for the reference path, which it gates once for all nine gates. An enable therefore changes only while its input is low, with a whole period for the first flip-flop to resolve (MTBF on the retime bench). A reference that stops high is closed by the detector's backstop, which clears a path only while its input is still high. The line has a leading stage, and c0 carries the same gate and pins as c1 to c8, so tap 0 is driven and loaded as every other tap. What stays open from that work is in signoff/pending (tap0_guard_clock, retime_clock_edges, flop_power_up, pulse_limit_ceiling, power_every_mode), and doc/blocks/power.md has the power by block.

| Figure | Row | Limit | tt | ss_hot | ff_cold | Source |
|---|---|---|---|---|---|---|
| lock.locked | lock_typical, lock_corners | 1 | 1 | 1 | 1 | schematic |
| lock.phase_error_ps | static_phase_error | under 30 ps | 1.99 | 2.47 | 1.16 | schematic |
| lock.duty2_pct | tap2_duty | 47 to 53% | 51.35 | 51.73 | 50.38 | schematic |
| lock.power_mw | power | under 10 mW at tt | 8.78 | 6.81 | 9.58 | schematic |
| line.f_low_mhz | coverage_low | at most 250 MHz | 178.7 | 148.6 | 222.8 | schematic |
| line.f_high_mhz | coverage_high | at least 500 MHz | 592.5 | 517.0 | 683.2 | schematic |
| line.overlap_pct | band_overlap | at least 10% | 38.6 | 29.2 | 44.8 | schematic |
| spacing.spacing_error_ps | tap_spacing, pending | under 19 ps in 20 samples | 6.28 to 23.02, four samples over | | | schematic |
| model.bandwidth_mhz | bandwidth | 4 to 25 MHz | 6.31 to 10.21 | 7.39 | 5.45 to 14.44 | model |
| model.coldstart_us | cold_start | under 5 µs | 2.01 | 2.22 | 2.33 | model |
| model.harmonic_locks | harmonic_lock | 0 | 0 | 0 | 0 | model |
| model.los_flag_ns | los_flag_model | under 20 ns | 11.80 | 16.06 | 8.67 | model |
| model.min_pulse_pct | los_pulse_model | at least 40% | 50.0 | 50.0 | 50.0 | model |
| agreement.step_error_pct | model_agreement | under 20% | 9.22 | 7.29 | 7.35 | model against schematic |
| gates.los_flag_ns, 250/400/500 MHz | los_flag_gates | under 20 ns | 11.82, 11.81, 11.69 | 15.84, 15.81, 16.29 | 8.45, 8.48, 8.71 | schematic |
| gates.min_pulse_pct, 250/400/500 MHz | los_pulse_gates | at least 40% | 48.64, 48.21, 47.66 | 47.90, 47.35, 46.05 | 48.90, 48.81, 48.39 | schematic |
| logic.failures, logic.cases | logic_bench, logic_cases | 0, at least 10 | 0 of 327 over the three corners' parameters | | | model and logic |
| reset.unknown_outputs | logic_reset | 0 | 0 | | | logic (Icarus) |
| los_return.min_pulse_pct | los_return_pulse, the project's own | at least 40% | 49.29 | 48.10 | 49.25 | schematic |
| retime.mtbf_years (tau_ps) | retime_mtbf and retime_mtbf_cold, the project's own | at least 1000 years | 7.7e19 (22.73) | 8.8e7 (33.03), and 8.4e9 (32.58) at −40 °C | 2.0e32 (17.45) | schematic |

The agreement bench now runs the core for four loop time constants of the slowest band after the step (41, 37 and 48 cycles at tt, ss_hot and ff_cold), which moved its figure by at most 0.25 points (doc/blocks/ci.md). The power row holds at tt only, and ff_cold draws 9.58 mW. The line draws 4.7 mW at tt against its 3.0 mW design share, because it was re-sized for tap spacing under mismatch (doc/blocks/line.md). The mismatch draws of the spacing samples follow the order of the devices in the netlist, so the samples changed when the detector gained its latch, and the four misses (21.11, 23.02, 19.47 and 20.40 ps in samples 1, 7, 10 and 19) are those of the run recorded in runs/ci.txt (doc/blocks/spacing.md has an earlier set).

Each lock run picks its band at vmid as the logic's search does, walking from band 1 on the core's own guard readings (band 1 at tt and ff_cold, band 0 at ss_hot, where the guard reads band 1 above), starts 367 to 397 ps from lock, and stops 49 to 62 periods after release once the error has settled. The rate bench ran bietap_core at 41.4 ns per CPU minute at tt right after that run, on a host that gave 15.6 with five benches beside it earlier the same day (runs/rate.txt).

At the four crossings (ss at 1.71 V and −40 °C, ff at 1.71 V and 125 °C, tt with passives high and low) the lock, model, spacing (without mismatch), line, return sweep, gates and agreement benches were run by hand outside CI on the circuits of 9d4e11b (runs/core_crossings.txt, runs/line_crossings.txt, runs/return_crossings.txt, runs/loop_crossings.txt). The loop locks everywhere with 2.53 to 15.90 ps of phase error and 50.43 to 50.95% duty on tap 2 (schematic), the systematic spacings stay within 0.72 to 0.81 ps of T/8, the line covers 136.6 to 668.3 MHz with 32.0 to 43.9% overlap, the model's bandwidth is 5.18 to 15.95 MHz and its cold start 2.23 to 2.87 µs (model), the return sweep keeps every pulse at 47.93% or more, and the gates bench flags loss of reference in 9.81 to 16.15 ns with no pulse under 41.53% (schematic). Two points there are open (signoff/pending): the agreement bench stops at ss, 1.71 V, −40 °C, where the model settles 26.59 ps from lock (agreement_crossings), and the line's guard-window margin is 8.39 to 9.22% at three crossings against the plan's 10% (line_window_margin). Every block testbench was run at the crossings earlier (runs/crossings.txt, runs/gates_crossings.txt), and those of the changed blocks again for this change (doc/blocks/).

![Lock transient at tt](doc/lock_transient_tt.png)

The block testbenches print their own figures (`make blocks`). doc/blocks/ describes each block with its figures and the command that made them, doc/design_notes.md keeps the failures met on the way, doc/design_review.rst the review findings with the test that covers each, and runs/ the recorded CI run and the crossings.

## Commands

| Command | What it does |
|---|---|
| `make lock` | Runs the lock bench at tt (`CORNER=ss_hot` for another corner) and prints its figures. |
| `make check` | The test command. Builds everything from source, runs the unit tests and the logic's lint, synthesis and sanity testbench, then `signoff run` on each configuration in signoff/, and prints signoff/pending. It fails on SIGNOFF FAIL or ERROR. CI runs it through .ci/run. Its last recorded run (runs/ci.txt) took 22 minutes of wall time and 114.4 CPU minutes of benches on 8 cores with nothing else running, and ended SIGNOFF OPEN with every failing row on the pending list. |
| `make test` | Unit tests of the C++ measurement code, the loop model and the agreement metric, the spacing measurement, the retime fit, the CI record's CPU table, and the logic bench's refusal of stale parameter files. |
| `make logic-parameters` | Runs the model bench at tt, ss_hot and ff_cold and copies its parameter files into tests/cases/logic/, each with its generator and a digest of circuits/. The logic bench refuses a file whose digest does not match, so run it after any change to a circuit. |
| `make rtl` | Verilator lint, Yosys synthesis to sky130_fd_sc_hd with a latch check, and the Icarus sanity testbench of the logic. |
| `make reset` | The Icarus reset test of the logic, outside signoff. |
| `make -C model logic` | Builds and runs the logic bench around the model. |
| `make blocks` | Every block testbench at one corner, outside CI. |
| `make rate` | ngspice's rate on bietap_core at one corner, recorded in runs/rate.txt. |
| `make crossings` | Every block testbench at the four crossings (ss at 1.71 V and −40 °C, ff at 1.71 V and 125 °C, tt with passives high and low), into runs/crossings/. Not run in CI. |
| `make tables` | gm/ID, current density, ft, intrinsic gain and delay tables at tt. |
| `make plots RUN=...` | The lock transient plot from the last `make lock` (needs matplotlib, which CI does not use). |

## Tools

The project needs ngspice 45, the SKY130 kit under `PDK_ROOT` (sky130A), g++ with C++17, GNU make, python3 with numpy, Verilator, Yosys with read_slang, Icarus Verilog, patch, and `signoff`, the project's sign-off command. `signoff run signoff/bietap.toml` judges every row of the specification at the tt, ss_hot and ff_cold corners. Its last line is the verdict, and only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list, which is the state of the project until the whole specification is built.
