# CI budget

One `signoff run signoff/bietap.toml` on the schematic must take under 150 CPU minutes, with no single bench run over 12, so that CI stays under 40 minutes of wall time on 8 cores and the drawn line, the logic's flow and the last two faults still fit its two hours. The plan gives each corner lock 10, agreement 12, model 4, line 3 and gates 4 a rate, and spacing 1.5 a sample at typical. The power bench, which judges power in every mode with the kit cells from their layouts, runs once at tt and took 18.9 CPU minutes in the CI run of ed115f3 (runs/ci.txt), which used 277.1 CPU minutes in all. runs/ci.txt holds the last recorded CI run, and the earlier runs that this page names by commit are in its history. The CI run of 84c3c37 took 306 CPU minutes. This page says where that time goes on bietap_core, what has been cut, and what is left.

## Where ngspice spends its time

Nearly every transistor bench simulates the whole of bietap_core, and its cost per simulated nanosecond is set by the circuit rather than by the benches' step settings. We timed the rate bench (`make rate CORNER=tt`) and a 4-period open-loop run of the same deck at ff_cold with ngspice's `rusage everything`, on the circuits of 3b1015a.

| Quantity | tt | ff_cold |
|---|---|---|
| Circuit equations | 11 406 | 11 406 |
| Netlist parsing and expansion | 8.3 s | 11.9 s |
| Time points a period at a maximum step of T/100 | 116 | 121 |
| Time points a period at a maximum step of T/50 | 98 | not run |
| Newton iterations a time point | 5.1 | 6.7 |
| Share of the transient spent loading devices | 82% | 82% |
| Operating point (dynamic gmin stepping) | about 1 250 iterations, 10 to 12 s | about 1 980 iterations, 29 s |
| Rate at T/100 and at T/50 (ns per CPU minute) | 22.9 and 22.2 at 19:45, 55.2 and 51.3 at 21:00 | 15.5 at T/100 |

The line's 18 tap nodes alone switch 36 times a period, an edge every 70 ps at 400 MHz before the receivers, gates and flip-flops are counted, so ngspice's truncation error control already holds the step near 26 ps. A maximum step of T/50 instead of T/100 saves only a sixth of the points, and the larger Newton count per point takes that back, so the 50 steps a cycle that frequency work is allowed gain nothing on this core. Raising `itl4` from 10 to 40 at ff_cold gave exactly the same points and iterations, because almost no point runs out of iterations (15 of 483 were rejected).

Every transient starts from an operating point that needs dynamic gmin stepping, at tt as well as at ff_cold, and a bench pays this for each transient it runs. Direct Newton with `itl1=1000` converges in 181 iterations at tt (1.7 s instead of 12 s), but it leaves six kit flip-flops (in the divider, the guard, the guard's load on c7 and gate 0) in the opposite state, 39 nodes in all, so the benches keep ngspice's default.

## What was cut

Every case, corner, sample and check is kept, and no lock or settling criterion moved. The figures before come from the CI run of 84c3c37 (runs/ci.txt). The figures after come from `signoff sim signoff/bietap.toml BENCH --corner CORNER` with these changes, on the schematic (lock at commit 934cc4f, agreement at f1c6d6d).

**Agreement.** The core ran 61 cycles after the T/8 step. It now runs four loop time constants of the slowest band that holds the rate, taken from the model's own bandwidth at the corner. `bietap_model step-length` reads the bench's step-only parameter file, takes the bands whose lock vctrl lies between the ladder's vin_low and vin_high taps, and prints the slowest bandwidth and the number of cycles. That gives 41 cycles at tt (6.49 MHz, band 1), 37 at ss_hot (7.26 MHz, band 0) and 48 at ff_cold (5.44 MHz, band 2). The metric's window follows the run (cycles 2 to N − 1), and the model's start offset is still read in the last six cycles of the run. A unit test checks the step length against a known bandwidth, and that twice the bandwidth still scores over 20% over the shorter window.

Note that the transistor loop has a slow mode that the first-order time constant does not show. At tt the error after the step is still 4.8 ps at cycle 40 and falling by 0.06 ps a cycle, and over the ten cycles before the step it creeps from 1.1 to 2.3 ps. A first version read the start offset over those ten cycles instead, which moved step_error_pct at tt from 9.10 to 10.78%, so we kept the tail. The tail of the shorter run still holds 0.6 to 0.7 ps of the step, and that is the whole change in the figures below. It is below the figure's own numerical spread, since the same bench with its core at T/200 read 9.65% against 9.06% at T/100 (Loop model, section Agreement with transistors).

**Lock.** The open-loop band run stepped through the bands until one read at or above T. It now also stops as soon as the search's walk from band 1 settles on the bands read so far, because the walk only steps back to a faster band, which the run has already read. At ff_cold this drops the band 2 segment (four periods of the core), and band2_delay_ps is no longer printed there. At tt and ss_hot the run already stopped at band 1, so their runs are the same as before (rerun at tt, every lock figure the same to the last digit).

| Figure | Before (CI run of 84c3c37) | After |
|---|---|---|
| agreement tt: step_error_pct | 9.10% | 9.22% |
| agreement tt: start_offset_ps, settled error of model and transistors | −6.06, −5.77, 1.57 ps | −6.64, −5.87, 1.57 ps |
| agreement ss_hot: step_error_pct | 7.04% | 7.29% |
| agreement ss_hot: start_offset_ps, settled error of model and transistors | −4.39, −5.54, 4.41 ps | −3.66, −5.47, 4.41 ps |
| agreement ff_cold: step_error_pct | 7.35% | 7.35% |
| agreement ff_cold: start_offset_ps, settled error of model and transistors | 2.71, −3.97, −2.86 ps | 2.72, −3.97, −2.86 ps |
| lock ff_cold: band, vctrl preset, preset error | 1, 741.9 mV, 397.3 ps | 1, 741.9 mV, 397.3 ps |
| lock ff_cold: locked, phase_error_ps, duty2_pct, power_mw | 1, 1.16, 50.38%, 9.575 | 1, 1.16, 50.38%, 9.575 |

## CPU by bench run

The CI run shared its 8 cores with one more ngspice process, while our runs shared the host with other benches at a load average of 6 to 7, so the two hosts do not time the same work alike. The lock bench's closed run at ff_cold, the same work in both, took 764.4 s in CI and 479.8 s here (10.4 against 16.6 ns per CPU minute). CPU on a shared host also moves with the load. The rate bench at tt counted the same points at 19:45 and at 21:00 and ran 2.4 times faster per CPU second at 21:00 (runs/rate.txt). Two runs of the agreement bench at tt with the same core transient took 550.6 and 443.7 s (core 429.9 and 340.3 s). The last column therefore takes the CI run's own cost of each piece and removes the work that was cut, which for the agreement core is in proportion to its simulated time.

| Bench run | CI run of 84c3c37 (min) | Here, after (min) | After, at the CI run's cost (min) |
|---|---|---|---|
| lock tt | 12.3 | 6.4 (same work) | 12.3 |
| lock ss_hot | 12.1 | not rerun (same work) | 12.1 |
| lock ff_cold | 18.9 | 11.1 | 17.6 |
| agreement tt | 19.2 | 7.4 | 15.8 |
| agreement ss_hot | 17.7 | 8.4 | 14.0 |
| agreement ff_cold | 25.6 | 12.8 | 22.9 |
| spacing tt, samples 1 and 2 | 2.4 and 2.3 | 1.0 and 0.9 (same work) | 2.4 and 2.3 |
| line tt | 7.2 | 2.1 (same work) | 7.2 |
| line ff_cold | 18.2 | 5.4 (same work) | 18.2 |

## The whole run

At the CI run's cost, the lock bench comes to 42.0 CPU minutes and the agreement bench to 52.7. The line (31.2), model (19.4), spacing (46.9 for 20 samples) and gates (102.3) benches are unchanged here, and the los_return bench records no CPU yet (about 14 minutes by `signoff sim`). One whole run then comes to about 309 CPU minutes against 150, and its longest runs are gates at ff_cold and 250 MHz (28.2) and agreement at ff_cold (22.9). At the CI run's own spread over the cores (306 CPU minutes in 59 minutes of spec group), that is about 60 minutes of spec group and about 70 of wall time with the faults, against 40.

An output gate rebuilt on the regenerative flip-flop, with four of them in place of its two kit flip-flops, was run beside the present one at the same time on the same host. That gate, an early form of the one now in circuits/, is kept in the history (be73e52, with the flip-flop's first sizing):

| Run | Present gate | New gate | Ratio |
|---|---|---|---|
| line bench at tt, `signoff sim ... line --corner tt` | 127.2 s | 366.2 s | 2.9 |
| line bench at ff_cold | 321.5 s | 743.4 s | 2.3 |
| rate bench on bietap_core at tt, whole run | 75.2 s | 162.3 s | 2.2 |
| lock bench at tt (closed run 143.0 ns in both) | 319.8 s | 595.7 s | 1.9 |
| bietap_core equations | 11 406 | 20 176 | |
| bietap_core at T/100 (ns per CPU minute) | 43.3 | 20.3 | |

bietap_core at be73e52 does not load as committed, because gate 0's instance lacks the new backstop pin, so the rate and lock runs used a copy with that pin tied to vss. That lock run locked with phase_error_ps 1.45 and duty2_pct 51.12, but power_mw read 13.463 against 8.777 with the present gate, over the 10 mW row. Each gate now clocks four flip-flops in every mode, so the line bench costs two to three times as much, where the open item line_bench_cpu expected half. If the core benches follow the rate and lock runs, lock, agreement and spacing cost about 1.9 to 2.2 times as much, and with the line bench at 2.3 to 2.9 times the whole run comes to about 500 CPU minutes with the gates bench still counted at its present 102. That is an estimate from these runs only. With the flip-flop resized for clock power (the one now in circuits/), the leading line stage and pulse_limit in one tree, the lock bench at tt took 7.6 CPU minutes (the closed run before the lock bench's cut) and read 10.774 mW.

## Recording CPU

Every transistor bench writes one line a process to cpu.txt in its run folder ("name 12.3 s", ngspice's and the model's CPU), through benches/lib/bench.py or its own pipe session. runs/record_ci.py tabulates each run folder of a CI clone by bench, corner and point (a mismatch sample, or an `at` such as fref_mhz_250), sums each bench by corner, and names the longest run. A bench without cpu.txt may print `cpu_s = N` in its output, which is what the los_return bench is to do. Failing both, the table gives signoff's wall time from the command's start to the end of its log and marks it as wall, as for the logic and reset benches, which run no ngspice. `make record-test` checks the table on a made-up clone with known times.

## The CI run of fc24d47

The clean-clone CI run of fc24d47, with these cuts and the retime bench, took 1314 s of wall time on 8 cores with nothing else running, 1134 s of it in the spec group and 147 s in the faults. Its benches used 114.4 CPU minutes: lock 17.9, line 10.1, model 5.4, agreement 20.9, spacing 18.7 for 20 samples, gates 34.8, retime 1.9, and los_return about 4.5 of signoff's wall time. The longest run was the gates bench at ff_cold and 250 MHz, at 9.2 CPU minutes. runs/ci.txt has the table by run. The rate bench gave 41.4 ns per CPU minute at tt right after it, against 15.55 with five benches beside it earlier the same day, so the same benches at that slower rate would come to about 310 CPU minutes, with the longest run near 25. The plan's budget therefore holds on a quiet host of this kind and not yet on a slow one.

## The CI run of 94c6092

This run carries the retimed output gates, the shared gated reference path, the detector's backstop, pulse_limit and the leading line stage. `.ci/run` in a clean clone with an empty HOME took 27 minutes of wall time on 8 cores with nothing else running, and the benches used 154.0 CPU minutes (runs/ci.txt). The host ran bietap_core at 39.4 ns per CPU minute at tt right after, close to the 41.4 of the run of fc24d47, so the growth from 114.4 CPU minutes is the circuits' and the benches'.

| Bench | tt | ss_hot | ff_cold | Whole bench |
|---|---|---|---|---|
| lock | 4.7 | 4.7 | 8.5 | 17.9 |
| line | 2.3 | 1.9 | 4.0 | 8.2 |
| model | 2.0 | 1.8 | 3.5 | 7.2 |
| agreement | 6.3 | 9.5 | 16.5 | 32.3 |
| spacing, 20 samples | 24.6 | | | 24.6 |
| spacing without mismatch | 0.8 | 1.1 | 2.5 | 4.3 |
| gates, three rates | 5.8 | 4.5 | 13.7 | 24.1 |
| return sweep, three rates (and three more at −40 °C under ss_hot) | 6.7 | 15.2 | 11.6 | 33.4 |
| retime | 0.5 | 0.9 | 0.5 | 1.8 |

The return sweep now runs one rate a run, so its twelve runs spread over the cores and none takes more than 4.1 CPU minutes, where one run of all three rates took 6.2 to 14.8. It grew most, from 4.5 minutes of signoff's wall time in the run of fc24d47, because the retimed gates and their reference enables cost more per simulated nanosecond than the kit-flip-flop gates did, and the sweep now runs at −40 °C as well. The agreement bench at ff_cold took 16.5 CPU minutes, over the 12 allowed for one run, because its first core run started more than 10 ps from the error it settled at and the bench ran it again. The budget is therefore missed by 4 CPU minutes and by that run, and ci_budget stays listed (signoff/pending).

## The CI runs of a9f0c0e and ed115f3

These carry the power bench, the line's end stages at half current and the replica pins. ed115f3 has the same circuits as a9f0c0e apart from one comment, and every figure of the two runs is the same. The run of a9f0c0e took 44 minutes of wall time and 217.6 CPU minutes, with up to three other ngspice runs on the host for parts of it. The run of ed115f3, a clean clone with a copy of ../shared beside it, an empty HOME and CI=true, took 52 minutes and 277.1 CPU minutes with nothing else running (runs/ci.txt). The rate bench then gave 34.8 ns per CPU minute at tt, against 31.6 after the run of a9f0c0e (runs/rate.txt). The same work thus cost a quarter more CPU in the second run. The rate bench does not show this, and the cause was not traced.

| Bench | tt | ss_hot | ff_cold | Whole bench |
|---|---|---|---|---|
| lock | 7.3 | 7.3 | 11.7 | 26.3 |
| power | 18.9 | | | 18.9 |
| line | 4.9 | 4.3 | 10.4 | 19.6 |
| model | 2.9 | 2.5 | 5.2 | 10.6 |
| agreement | 8.8 | 14.4 | 24.8 | 48.0 |
| spacing, 20 samples | 39.2 | | | 39.2 |
| spacing without mismatch | 1.1 | 1.3 | 3.7 | 6.0 |
| gates, three rates | 11.7 | 9.4 | 25.2 | 46.3 |
| return sweep, three rates (and three more at −40 °C under ss_hot), signoff's wall time | 12.8 | 26.7 | 20.3 | 59.8 |
| retime | 0.6 | 1.0 | 0.6 | 2.1 |

The run of ed115f3 misses the budget by 127 CPU minutes and 12 minutes of wall time, and its agreement run at ff_cold (24.8, with the core run twice) and gates run at ff_cold and 250 MHz (10.9) are the longest. ci_budget, line_bench_cpu and gates_bench_cpu stay listed (signoff/pending). The drawn line will add to every bench of the loop, so this budget has to be cut before the line is drawn, not after.
