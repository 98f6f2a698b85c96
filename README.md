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
   bias_generator (res_high_po reference) ─► pump, timer and monitor currents, vmid, thresholds
   logic (clk_div8) ─► band[1:0], preset, pd_en, hold, inner, en_tap, en_ref
```

## Results

The closed loop runs on transistors with every analog block in circuits/ and the logic's pins driven by the bench as the logic would hold them. Every figure below is from the schematic, with junction areas and estimated wire loads, in the CI run recorded in runs/ci.txt. The control logic, the loop model and the delay-line layout are not built yet, and every row that waits for them is listed in signoff/pending.

| Figure | Row | Limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|---|
| lock.locked | lock_typical, lock_corners | 1 | 1 | 1 | 1 |
| lock.phase_error_ps | static_phase_error | under 30 ps | 2.55 | 8.63 | 2.18 |
| lock.duty2_pct | tap2_duty | 47 to 53% | 50.29 | 50.52 | 50.14 |
| lock.power_mw | power | under 10 mW at tt | 6.566 | 5.901 | 8.308 |
| los_return.min_pulse_pct | los_return_pulse, the project's own | at least 40% | 49.05 | 43.74 | 49.41 |

Each lock run picks its band at vmid (band 1 at tt and ss_hot, band 3 at ff_cold), starts with 450 to 465 ps of phase error and settles within about 100 ns. The los_return row sweeps a reference that returns across the loss-of-reference decision in bypass and locked modes at 250 and 400 MHz.

![Lock transient at tt](doc/lock_transient_tt.png)

The block testbenches print their own figures (`make blocks`). doc/blocks/ describes each block with its figures and the command that made them, doc/design_notes.md keeps the failures met on the way and the simulation rate, and doc/design_review.rst the review of the plan with the test that covers each finding.

## Commands

| Command | What it does |
|---|---|
| `make lock` | Runs the lock bench at tt (`CORNER=ss_hot` for another corner) and prints its figures. |
| `make check` | Builds everything from source, runs the unit tests and every block bench at tt, then `signoff run` on each configuration in signoff/, and prints signoff/pending. It fails on SIGNOFF FAIL or ERROR. CI runs it through .ci/run, which took 15.5 minutes of wall time and 58 CPU minutes on 8 cores (runs/ci.txt). |
| `make test` | Unit tests of the C++ measurement code. |
| `make blocks` | Every block testbench at one corner. |
| `make tables` | gm/ID, current density, ft, intrinsic gain and delay tables at tt. |
| `make plots RUN=...` | The lock transient plot from the last `make lock` (needs matplotlib, which CI does not use). |

## Tools

The project needs ngspice 45, the SKY130 kit under `PDK_ROOT` (sky130A), g++ with C++17, GNU make, python3 with numpy, and `signoff`, the project's sign-off command. `signoff run signoff/bietap.toml` judges every row of the specification at the tt, ss_hot and ff_cold corners. Its last line is the verdict, and only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list, which is the state of the project until the whole specification is built.
