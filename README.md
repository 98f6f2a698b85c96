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

The closed loop runs on transistors with every analog block in circuits/, the logic's pins driven by the bench as the logic would hold them. Figures are from the schematic with junction areas and estimated wire loads. The control logic, the loop model and the delay-line layout are not built yet, and every row that waits for them is listed in signoff/pending.

| Figure | Row | Limit | Corner | Source | Value | Run |
|---|---|---|---|---|---|---|
| lock.locked | lock_typical | 1 | tt | schematic | 1 | runs/lock_tt.txt |
| lock.phase_error_ps | static_phase_error | under 30 ps | tt | schematic | 2.48 ps | runs/lock_tt.txt |
| lock.duty2_pct | tap2_duty | 47 to 53% | tt | schematic | 50.32% | runs/lock_tt.txt |
| lock.power_mw | power | under 10 mW | tt | schematic | 6.54 mW | runs/lock_tt.txt |

The block testbenches print their own figures (`make blocks`), and doc/design_notes.md collects them with the run that made each.

## Commands

| Command | What it does |
|---|---|
| `make lock` | Runs the lock bench at tt (`CORNER=ss_hot` for another corner) and prints its figures. |
| `make check` | Builds everything from source, runs the unit tests and every block bench at tt, then `signoff run` on each configuration in signoff/, and prints signoff/pending. It fails on SIGNOFF FAIL or ERROR. |
| `make test` | Unit tests of the C++ measurement code. |
| `make blocks` | Every block testbench at one corner. |
| `make tables` | gm/ID, current density, ft, intrinsic gain and delay tables at tt. |
| `make plots RUN=...` | The lock transient plot from the last lock run (needs matplotlib). |

## Tools

The project needs ngspice 45, the SKY130 kit under `PDK_ROOT` (sky130A), g++ with C++17, GNU make, python3, and `signoff`, the project's sign-off command. `signoff run signoff/bietap.toml` judges every row of the specification at the tt, ss_hot and ff_cold corners. Its last line is the verdict, and only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list, which is the state of the project until the whole specification is built.
