# CI budget

One `signoff run signoff/bietap.toml` on the schematic must take under 150 CPU minutes, with no single bench run over 12, so that CI stays under 40 minutes of wall time on 8 cores and the drawn line, the logic's flow and the last two faults still fit its two hours. The plan gives each corner lock 10, agreement 12, model 4, line 3 and gates 4 a rate, and spacing 1.5 a sample at typical. The recorded CI run of 84c3c37 (runs/ci.txt) took 306 CPU minutes, and this page says where that time goes on bietap_core, what was cut, and what is left.

## Where ngspice spends its time

Nearly every transistor bench simulates the whole of bietap_core, and its cost per simulated nanosecond is set by the circuit, not by the benches' step settings. We timed the rate bench (`make rate CORNER=tt`) and two short open-loop runs of the same deck with ngspice's `rusage everything`, on the circuits of 3b1015a.

| Quantity | tt | ff_cold |
|---|---|---|
| Circuit equations | 11 406 | 11 406 |
| Netlist load | 8.3 s | about 9 s |
| Time points a period, maximum step T/100 | 116 | 121 |
| Time points a period, maximum step T/50 | 98 | not run |
| Newton iterations a time point | 5.1 | 6.7 |
| Share of transient time spent loading devices | 82% | 82% |
| Operating point, iterations and CPU | about 1 250, 10 to 12 s | about 1 980, 29 s |
| Rate at T/100 and T/50 (ns per CPU minute) | 22.9 and 22.2 | not run |

Some edge crosses the core every 70 ps or so (18 line taps, the receivers, the gates and the flip-flops), so ngspice's truncation error control already holds the step near 26 ps. A maximum step of T/50 instead of T/100 therefore saves only a sixth of the points, and the larger Newton count per point takes that back. The 50 steps a cycle that the tool notes allow gain nothing on this core.

Every transient begins with an operating point that needs dynamic gmin stepping, at tt as well as at ff_cold. Direct Newton with `itl1=1000` converges in 181 iterations at tt (1.7 s instead of 12 s), but it leaves seven kit flip-flops in the divider, the guard and gate 0 in the opposite state, so the benches keep ngspice's default. A bench that runs several transients pays this once for each one.

## What was cut

Each change keeps every case, corner, sample and check, and no lock or settling criterion moved. Figures before are from the CI run of 84c3c37 and after from `signoff sim signoff/bietap.toml BENCH --corner CORNER` on 3b1015a plus these changes, both on the schematic.

**Agreement.** The core ran 61 cycles after the T/8 step. It now runs four loop time constants of the slowest band that holds the rate, from the model's own bandwidth at the corner (`bietap_model step-length` on the bench's step-only parameter file, bands taken between the ladder's vin_low and vin_high taps). That gives 41 cycles at tt (6.49 MHz, band 1) and 48 at ff_cold (5.44 MHz, band 2). The metric's window follows the run, cycles 2 to N − 1, and the model's start offset is read in the last six cycles of the run as before. A unit test checks the step length on a known bandwidth, and that twice the bandwidth still scores over 20% over the shorter window.

Note that the transistor loop has a slow mode that the first-order time constant does not show. At tt the error after the step is still 4.8 ps at cycle 40 and falling by 0.06 ps a cycle, and before the step it creeps from 1.1 to 2.3 ps. Reading the start offset over the ten cycles before the step (tried first) moved step_error_pct at tt from 9.10 to 10.78%, which is why the tail is kept.

**Lock.** The open-loop band run stepped through the bands until one read at or above T. It now also stops once the search's walk from band 1 settles on the bands read so far, because the walk only ever steps back to a faster band, which the run has already read. At ff_cold this drops the band 2 segment, four periods of the core, and band2_delay_ps is no longer printed there. At tt and ss_hot the run already stopped at band 1, so those runs are unchanged.

| Figure | Before (CI, 84c3c37) | After |
|---|---|---|
| agreement tt: step_error_pct | 9.10% | 9.22% from the bench's core run, with the offset read as committed |
| agreement tt: start_offset_ps, settled error model and transistors | −6.06, −5.77, 1.57 ps | −6.64, −5.87, 1.57 ps |
| agreement ff_cold: step_error_pct | 7.35% | see the table below |
| lock ff_cold: band, preset, locked, phase_error_ps, duty2_pct, power_mw | 1, 741.9 mV, 1, 1.16, 50.38%, 9.575 mW | the same to the last digit |

## CPU by bench

The CI host ran nine ngspice processes on eight cores, and this host ran six to eight, so the two do not time the same work alike. The lock bench's closed run at ff_cold, the same work in both, took 764.4 s in CI and 479.8 s here (16.6 against 10.4 ns per CPU minute), and the open-loop probe of the agreement bench 71.3 s against 52.2 s at tt. The last column scales the work left after each change by the CI run's own cost of that piece.

| Bench run | CI 84c3c37 (min) | This host, after (min) | After, at the CI run's cost (min) |
|---|---|---|---|
| lock tt | 12.3 | not rerun (unchanged) | 12.3 |
| lock ss_hot | 12.1 | not rerun (unchanged) | 12.1 |
| lock ff_cold | 18.9 | 11.1 | 17.7 |
| agreement tt | 19.2 | 9.2 | 15.8 |
| agreement ss_hot | 17.7 | see below | |
| agreement ff_cold | 25.6 | see below | 22.9 |

## Whole run

Pending.
