# Tap spacing bench

The spacing bench checks that the eight outputs are spread evenly over the period once the line has the delay it has in lock, with the kit's mismatch models drawn for each sample. It runs bietap_core itself with every block, so each receiver output carries exactly the pins it carries in the core (the PFD, guard and gate pins, their dummies and the 10 fF routes), and every output drives 100 fF. The figure is judged by the specification's tap_spacing row: the worst spacing error under 19 ps (6% of T/8) in every one of 20 fixed-seed mismatch samples at tt.

## How the bench runs

The reference arrives through 50 ohm with 50 ps edges at the corner's fref_mhz (400 MHz). The logic pins are driven through 1 kohm as the logic holds them in lock with the pump frozen: en_tap high, en_ref low, preset low, pd_en low, hold high and inner low. Nothing drives vctrl. It is set with `.ic` on the loop filter node and stays there, because the pump is frozen and the preset gate is off.

The bench first picks the band as the search would. One run steps band0 and band1 through the four codes, 3.5 periods each, with preset high so that vctrl sits at the bias generator's own vmid. The band whose D(vmid)/T lies inside the guard window (0.8 to 4/3) and nearest 1 is taken, by `search_band` in benches/lib/bench.py. A band that does not carry the clock to tap 8 within its segment reads as above the window.

Then vctrl is searched in that band until c8 − c0 is T within 2 ps. The search is a secant on vctrl, started from the band run's point at vmid and a first step of 5% of vdd towards T, clamped to the outer thresholds, and it fails after six runs.

Every run starts from an operating point with the line idle, and the first edges disturb the line bias, which then needs some periods to recover. How long depends on the bias filter, so the bench measures it. The first run of the search is long (21.5 periods), and the bench finds in it the first line front from which every delay stays within 0.5 ps of the mean of the last four. The whole periods before that front, and at least four (the output gates open about four periods after start, once los has cleared), become the settling time. Every later long run is the settling time plus 8 measured periods and 1.5 more. The bench fails if the first run has not settled within 12 periods. With the present line the first two mismatch samples settle from the third front, so the gates set the settling time at 4 periods. An earlier bias with a 10 kohm and 0.3 pF filter took about 15 periods, and so did the mismatch samples of the line with minimum-size pull-downs and the amplifier receivers, whose c8 − c0 crept by 13 ps with a time constant of about 10 ns while vctrl stayed within 0.01 mV.

A long run of 13.5 periods costs 3.5 to 5.7 CPU minutes on this host and a short run about 2.3, so the search closes in with short runs of 7.5 periods once a long run has shown the recovery. A short run reads the delays of fronts 3 to 5 and takes off, front by front, the recovery that the last long run showed there. The recovery is nearly the same at nearby vctrl. With the slow bias it moved by under 0.6 ps at these fronts between long runs 30 mV apart, and a short run's estimate came within 0.5 ps of the long run at the same vctrl. Once the error is under 10 ps the next run is long, and the first long run within 2 ps is the one measured.

Runs use a maximum step of T/200. Against T/400 this moves the spacings by at most 0.25 ps and c8 − c0 by 0.4 ps, while T/100 moved c8 − c0 by 2 ps and T/50 let the spacings wander by 8.8 ps from cycle to cycle. The band run uses T/100, which only has to place D/T against the window.

Under signoff each sample is one run of the command, and the header that signoff passes carries that sample's mismatch. Every ngspice run of a sample includes the same header and the same deck, and only the parameter file changes, so the draws are the same in every run. This was checked on a small deck: the same seed with a different unrelated parameter gave identical operating points, and seeds 1 to 5, 10 and 20 gave different ones.

## Measurement

benches/spacing/measure.py takes the waveforms that the deck writes with `wrdata`. An edge is a crossing of vdd/2, interpolated between samples, counted once the signal is 10% of vdd past vdd/2 and timed at its last pass before that.

| Figure | Definition |
|---|---|
| spacing_error_ps | The row's figure. The worst over the eight rising-edge spacings (out1 to out2, ..., out7 to out8 and out8 to the next out1) of \|mean spacing − T/8\|, the mean taken over 8 cycles after the settling time. |
| worst_spacing | Index of that spacing, 1 for out1 to out2 and 8 for out8 to the next out1. |
| spacing1_ps to spacing8_ps | The eight mean spacings. |
| spacing_spread_ps | Largest change of any spacing over the 8 cycles. |
| fall_error_ps, worst_fall_spacing | The same on the falling edges. |
| line_error_ps, worst_line_stage | Worst \|spacing − T/8\| of stages 2 to 8 at the crossings of the two sides of taps 1 to 8, which is the line alone, and its stage. Tap 0 is left out because it is driven from the reference receiver's CMOS edges, and its crossing sits about 40 ps earlier against the point where its receiver switches than on the other taps. |
| tap_clock_error_ps, worst_tap_clock_stage | The same for stages 1 to 8 at the tap receivers' outputs c0 to c8, which adds the receivers and their loads. |
| band, band0_delay_ps to band3_delay_ps | The band taken and each band's D at vmid, from the band run at T/100. |
| vctrl_mv, delay_error_ps, delay_drift_ps | vctrl of the measured run, its mean c8 − c0 − T, and the later half of its 8 cycles less the earlier half. |
| settle_periods, search_runs | Settling time found in the first run, and the runs the search took. |

The eight spacings are followed as one chain. Each cycle starts at the out1 edge that closed the one before, and each output's edge is the first after the previous output's, so the eight spacings of a cycle add up to its length. The measurement fails, and the bench prints no figure, when a cycle is not one period long within T/8 (a lost edge), when a spacing moves by more than 2 ps over the cycles (an extra edge or a line still settling), when the outputs stop before the 8th cycle is whole, and when a file or a column is missing or garbled.

## Results at tt

The first two fixed-seed samples of the tap_spacing row were run under signoff with

    signoff sim signoff/bietap.toml spacing --corner tt --samples 2 -j 2 --out build/line/sp2

Two more draws were run outside signoff, by setting the SIGNOFF_ variables as signoff does and running benches/spacing/run with the netlist of that run and the header of sample 2 with its `.option seed` set to 3 and 4. signoff's own samples 3 and 4 may draw differently.

| Sample | Band | vctrl (mV) | Search runs | spacing_error_ps | Worst spacing | line_error_ps | tap_clock_error_ps | fall_error_ps | CPU (min) |
|---|---|---|---|---|---|---|---|---|---|
| 1 | 1 | 718.2 | 3 | 10.40 | 8 | 11.58 | 11.32 | 20.28 | 14.2 |
| 2 | 1 | 682.4 | 4 | 18.27 | 1 | 13.55 | 15.52 | 70.31 | 16.2 |
| seed 3, by hand | 1 | 709.3 | 2 | 9.96 | 8 | 6.17 | 15.41 | 25.16 | 12.0 |
| seed 4, by hand | 1 | 711.5 | 2 | 15.17 | 4 | 11.86 | 13.77 | 79.28 | 11.5 |

Without mismatch (`signoff sim signoff/bietap.toml spacing --corner tt --samples 0`, 14.4 CPU minutes) the present line reads 4.13 ps at spacing 8 (out8 to out1), with every other spacing within 1.2 ps of T/8, line_error_ps 3.06, tap_clock_error_ps 4.02 and fall_error_ps 1.98. The former line read 4.27 ps there. The same two samples read 30.73 and 83.60 ps on the former line, with the amplifier receivers and minimum-size pull-downs and cross-coupled pairs. The devices behind the spread, and the steps that brought it down, are in the design notes under the delay line.

All four draws meet the specification's 19 ps, sample 2 by only 0.7 ps, so a whole run of 20 samples is not expected to hold it in every sample. The single spacings of the first two samples have a sigma of about 9 ps, twice the 4.5 ps that the plan's budget allows a spacing. The falling edges read 20 to 79 ps (the worst at spacing 8 of seed 4), far worse than the rising edges. Without mismatch the falling edges read 1.98 ps, so their spread comes from mismatch. The row judges rising edges only, but tap 2's duty depends on both, and we have not yet traced which block the falling-edge spread comes from.

A sample takes 11 to 16 CPU minutes at tt on this host, two or three of its runs long and the rest short: 2.5 for the band run, 3.5 to 5.7 for each long run and 2.3 for each short run. That is about ten times the plan's 1.5 minutes, and a whole 20-sample run would take about 300 CPU minutes, more than the whole signoff run may take. The full 20-sample run has not been made.

## Tests

`make spacing-test` runs tests/cases/spacing/test_spacing.py on waveforms with known answers. The wrdata cases are written by generate.py in the same folder. Their edges are piecewise linear and every column is sampled at the corners of all of them, so each crossing falls exactly where it was put. In the basic case the rising edges of out1 to out8 are 0, 0, 0, 7, 2, 0, 0 and −4 ps from kT/8 and the falling edges 0, 3, 1, 0, 0, 0, 0 and 0 ps, so the spacings are known to the femtosecond and the two edges give different answers.

| Case | Expected |
|---|---|
| basic | rising 7.00 ps at spacing 3, falling 3.00 ps at spacing 1, every spacing exact |
| ringing (out6 dips to 55% of vdd while low) | the same |
| bare column names | the same |
| alternating (out4 0.5 ps early and late in turn) | the same means, so the figure is a mean over the cycles |
| short_run, out5_stops | fail, the outputs stop before the 8th cycle |
| out7_drops_pulse | fail, a cycle two periods long |
| out3_extra_pulse | fail, a spacing moves over the cycles |
| no_out5, truncated, garbled_number, garbled_fields, not_finite, header_only, a missing file | fail |

The worst spacing is picked correctly with the larger error before and after the smaller, of either sign, and at the wrap. The other tests cover the line delay of fronts beyond a period, its drift in both orders, a front that does not arrive, the settling index approached from above and from below and with a late outlier, a short run corrected by a long run's recovery and one with too few fronts, the crossing of the two sides of a tap node, the line and receiver figures on a synthetic line with tap 0's crossing left out, the band choice with the nearer band first and last and at the window edges, and a trapezoidal mean.

Deliberate faults were put one at a time into copies of measure.py and bench.py to check that the tests catch them: T/4 for T/8, the subtraction reversed, rising and falling swapped, the worst index off by one, min for max, no absolute value, a wrong wrap, no hysteresis, the first pass through vdd/2 instead of the last, no period check, no settling check, the drift's sign, a plain sample mean, the wrong launch for the next front, the first cycle instead of the mean, the nearest band replaced by the fastest, an inclusive window, no finiteness check, the two sides of a tap node swapped, the line figure taken on the receivers' outputs, tap 0 kept in the line figure, its stages counted from 1, a spacing dropped from a chain, no spread check on the last fronts, the settling index taken from the start, the arrival time as the launch, the recovery added instead of taken off, and no check on a short run's fronts. Each of the 28 failed at least one test, and `make spacing-test` passes all 42 tests.

## Open points

The 20-sample run at tt has not been made. The spread must come down by about a further factor of two to hold 19 ps in every sample with margin, and the bench's CPU time must come down by about ten times to fit the signoff budget. The matched sizes already cost the line about 1.5 times its current (4.71 mW at the tt lock point against 3.0 mW), so further area in the same stage is not free either.
