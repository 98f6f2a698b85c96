# Reference returning at the timeout

When the reference stops, the missing-edge detector raises los after its timeout, and every output gate takes los as a synchronous disable on its own falling edges. A reference that stops low therefore leaves every output low, and one that returns passes whole pulses until the retimed disable closes the gate. A reference that stops high leaves its taps high with no falling edge to come, so the detector raises a second output, backstop, at about twice the timeout, and each gate clears a path whose input is still high. The hard cases are a reference that comes back just as one of these two decisions is made. The gate itself is described in Lock guard, output gate, output buffer and divide-by-eight, and the retiming flip-flop in Regenerative retiming flip-flop.

Figures are from the schematic with junction areas and estimated wire loads. The sections up to Results describe the circuits as they are in the tree. History keeps the earlier attempts in order, most of them on circuits that are no longer in the tree.

## Detector

| Part | What it does |
|---|---|
| Timer and comparator | Every granted rising edge of refc precharges a MIM capacitor to vdd through charge_b, and ibias from the bias generator discharges it. A comparator with about 15 mV of hysteresis trips at vtrip (23/36 of vdd) and raises expired. Current and trip point both follow vdd over a res_high_po, so only R·C is left in the timeout. |
| Mutual exclusion | expired and the edge request are ordered by the latch of the regenerative flip-flop. Each side is one inverter of that latch, with its request as its own foot, and each grant inverter takes its pull-up from the other side, so neither grant rises while the sides are together. |
| Held edge request | The edge pulse (clk AND edge3) sets a latch that keeps the edge request until the precharge has run for three gate delays and expired has fallen. An edge still undecided when its pulse ends keeps its request, so the timeout is granted only if it wins outright. |
| los | grant_time raises los and resets two counting flip-flops. No edge can recharge the timer until the counter holds los, and the second rising edge after release ends it, so los is either absent or about two periods wide. |
| Backstop timer | Half the timer current into a capacitor equal to the first, with the same precharge and vtrip, so it trips at about twice the timeout and is also R·C alone. |
| Backstop comparator | The first comparator's circuit at a quarter of its currents. Its output is backstop_trip. |
| stopped_high | A regenerative_flop that records whether refc was high when los rose. |
| backstop | NAND of backstop_trip, clk and stopped_high, with a driver for eight gate pins and their wire. |

### Backstop

The flag flop's d is tied to vdd and its clock is los_b, so it loads on the rise of los. refc has then been still for a whole timeout, so the sample is clean unless a returning edge races it, and then the flop has until the backstop timer trips, another timeout later, to resolve. Its clear is clk, passed by a transmission gate only while los is high, so the flag falls on every refc falling edge during a loss of reference. While los is low the clear is held off and the flop never toggles with the reference, which keeps it off the power budget.

clk stays in the backstop NAND so that backstop ends on a returning falling edge at once, and the flag only has to fall before the next rising edge.

The race of a returning edge with the flag's sample is ordered with a stated MTBF rather than left to the sweep. The flag flop is the regenerative flip-flop of the retime bench, which in the CI run of 94c6092 (runs/ci.txt, schematic) fitted a time constant of 32.58 ps and a conservative aperture of 13.84 ns at ss, 1.71 V, −40 °C. Taking 10 ns of the timeout's 14.9 ns there as the resolution time, one loss of reference a second and a returning edge every 2 ns, MTBF = e^(t_r/τ)/(T_w · f_clk · f_event) comes to about 1e125 years. That figure is arithmetic on the retime bench's fit, which clocks the flip-flop through two kit inverters where the flag is clocked by los_b (signoff/pending, retime_clock_edges).

| Stop | stopped_high | backstop |
|---|---|---|
| high | set when los rises | rises at the second trip, falls on the first returning falling edge |
| low | held clear, since clk is low while los rises | stays low, also after the backstop timer has tripped and through the returning rising edge |
| low, edge races los | may be set or metastable | stays low, because the edge recharges both timers and the next falling edge clears the flag |

At a stop low the flop loads vdd a gate delay before the clear lands, so the flag can pulse briefly. The backstop timer trips a whole timeout later, so such a pulse cannot reach backstop. The detector bench reads at most 26 mV on stopped_high through its stop low (ff_hot_low).

The backstop comparator runs at a quarter of the first one's currents, because it decides at about twice the timeout and nothing downstream needs it early. A gate stopped high only has to close long after its last whole pulse. The smaller currents save 0.018 to 0.045 mW at 400 MHz, and they make backstop later by up to 2.65 ns at ss_cold (see Results).

| Device | Size (W/L in µm) | Why |
|---|---|---|
| XMNT2 | 2/2 | half of XMNT, so the second ramp is half as steep |
| XMPT2 | 4/0.15 | half of XMPT, precharges the second capacitor inside the edge pulse |
| XCT2 | 7.7 × 7.7 MIM | matches XCT |
| XMNWT | 1/2 | 2.5 µA tail, a quarter of XMNVT |
| XMNWA, XMNWB | 0.42/8 | about 0.25 µA each, keeps the diode loads on |
| XMNWHA, XMNWHB | 0.42/8 | about 0.25 µA of hysteresis, the same share of the tail as in the first comparator |
| other XMNW and XMPW devices | as in the first comparator | input pair, diode loads, output mirror, hysteresis switches and precharge reset |
| XMNF1, XMPF1 | 1/0.15 each | transmission gate from clk to the flop's clear, one stage so the flag falls within a 1 ns low phase at ss |
| XMPF2 | 0.42/0.15 | holds the clear off while los is low |
| XFLAG | regenerative_flop | the project's retiming flop, reused so the sample resolves as the gates' first stage does |
| XMNZ1 to XMNZ3, XMPZ1 to XMPZ3 | 1/0.15, pull-up on the flag 0.42/0.15 | three-input NAND, a minimum pull-up to keep the flop's output light |
| XMNZ4, XMPZ4 | 1/0.15, 2/0.15 | driver for eight gate pins and their wire |

The flag's clear was first taken from a NAND of los and an inverted clk. The flag then fell 604 ps after clk at tt and 841 ps at ss_cold, which left about 100 ps of a 1 ns low phase at 500 MHz. Traced at tt, the inverter and the NAND took 112 ps, the flop's clear input 66 ps and the flop itself 426 ps, mostly while its clear fights the master pair and the slave's write gates. The transmission gate removed two stages and brought the clear to 525 ps at tt and 738 ps at ss_cold.

## Testbenches

### Detector bench

`benches/blocks/missing_edge_detector.spice` drives refc through 50 Ω and two kit inverters and takes ibias and vtrip from the bias generator on its own supply, so power_mw is the detector's alone. backstop carries 40 fF for eight gate pins and their wire. The reference runs at 400 MHz, stops high for 50 ns, returns, stops low for 50 ns, returns at 250 MHz, stops high once more and returns. Every stop is longer than the backstop at every corner.

| Figure | Meaning |
|---|---|
| timeout_ns | last rising edge to expired, stop high at 400 MHz |
| los_flag_ns | last rising edge to los, the latest of the three stops |
| backstop_ns | last rising edge to backstop, the earlier of the two stops high |
| backstop_ratio | backstop over timeout at 400 MHz |
| backstop_release_ps | returning falling edge to backstop falling, the later of the two |
| flag_clear_ps | returning falling edge to stopped_high falling, the later of the two |
| backstop_stop_low_peak_v, flag_stop_low_peak_v | highest backstop and stopped_high through the stop low and its return |
| los_width_periods | shortest los from its rise, in periods |
| false_flags | los above 0.9 V or backstop above 0.3 V while the reference runs, from the third edge of each burst |
| power_mw | the detector's supply while it runs at 400 MHz |

### Return sweep

`benches/blocks/los_return.spice` drives the reference receiver from a 50 Ω source with 50 ps edges and the detector from the bias generator. Two retimed output gates share los and backstop, each with its own reference enable on refc and an output buffer into 100 fF. One is in bypass, and its reference enable's ref_b carries eight more gates' pins and the route (70 fF). The other is locked on a tap stand-in, the reference delayed by T/8 + 0.58 ns through 50 Ω and two kit inverters. refc carries 3 fF for the divider, because the gates no longer take refc, and the second reference enable loads it beyond what the core does. los carries 45 fF and backstop 35 fF for the other gates, the pump freeze, the logic reset and wiring.

A run takes one rate, its fref_mhz, so signoff runs the rows at 250, 400 and 500 MHz as separate runs, and by hand `FREF_MHZ=RATE benches/blocks/run los_return CORNER` picks it (400 MHz by default). Each rate runs five cases:

| Case | Stop | Returns across | Decision |
|---|---|---|---|
| 1 | low | timeout | los rises past 0.3 V |
| 2 | high | timeout | los rises past 0.3 V |
| 3 | high | backstop | backstop rises past 0.3 V |
| 4 | low | backstop timer | the backstop comparator trips |
| 5 | low | 2 ns after the backstop timer's trip | backstop must stay under 0.3 V |

The gap runs from the last rising edge to the first returning rising edge at the source, and a reference held high falls half a period before that edge. A probe a rate stops high and never returns, and times expired, the backstop timer's trip and backstop. Cases 1 and 4 then bisect their window three times, cases 2 and 3 four times, and case 5 runs once. Case 1 runs from 0.3 ns to 20 ps below the expiry gap, case 2 from 1.3 ns below to 0.3 ns above it, case 3 from 0.7 ns below to 0.4 ns above the trip gap plus half a period, and case 4 from 0.7 ns below to 0.1 ns above the trip gap. These windows were widened where a decision fell outside them at one corner. A case whose bisection saw only one side of its decision fails the run, and so does a backstop above 0.3 V in case 5. That makes 48 transients a corner, at a step of T/50.

For every gap the bench times every whole high pulse and low gap at both buffer outputs, from two steps before each output's last rise ahead of the stop, and counts part pulses (rises past 0.3 V that never come within 0.3 V of vdd). Seven cycles run before the stop and three return. The retiming flip-flops come out of the operating point enabled while los is set, so the gates pass and then drop a few pulses before they settle. los falls on the third edge, and each enable then needs two falling edges of its own clock, so with seven cycles the last pulse before the stop comes after both gates have opened at every point run. Each width is set to −1 before its meas, because ngspice keeps a vector's old value when a meas fails, and a width that fails to measure or is not positive fails the run. A los still high at the end of a run counts its width so far, which is a lower bound.

| Figure | Meaning |
|---|---|
| min_pulse_pct | shortest high pulse or low gap at either output, over every gap, as a share of the period |
| worst_case, worst_rate_mhz, worst_gap_ns | where it was found |
| los_min_width_periods | shortest los from its rise |
| part_pulses | part pulses at both outputs over every gap |
| decisions_crossed | cases 1 to 4 whose bisection saw both sides, of 12 |
| stop_low_backstops | case 5 runs in which backstop passed 0.3 V |

The row los_return_pulse holds min_pulse_pct to 40% at the three corners, and los_return_pulse_cold at ss, 1.71 V, −40 °C, which the ss_hot corner reaches through `at`. That point is the crossing ss_cold of `benches/corner`, with res and cap high.

### Arbiter bench

`CORNER=NAME benches/gates/arbiter` measures the resolution of the mutual exclusion. It is run by hand, outside signoff. The deck drives only the reference receiver, the bias generator and the detector, with refc, los and backstop loaded as in the core. One late probe times the undisturbed time grant and the expiry gap, one early probe times the undisturbed edge grant, and then 19 bisections in one ngspice session (`alter` of the returning source) bring the returning edge onto the decision from a window of 400 ps before to 100 ps after the expiry gap. Sixteen further runs place the edge 10 ps to 3.16 fs from the decision on each side. A comb of breakpoints 4 ps apart for 1.2 ns from the returning edge keeps the step short while the pair resolves.

On both sides the grant stops growing about 0.1 ps from the decision, at the same time after the returning edge. Something in the circuit, most likely the end of the edge pulse, tips the pair there, which was not traced. The bench fits each side with the retime bench's least squares, over the runs off that floor and at least one τ above the side's undisturbed grant, and requires four points over one decade. The aperture is the sum of both sides' distances where the fitted line meets the undisturbed grant.

The MTBF counts a decision still open at the next rising edge of refc as a failure, since that edge clocks the los counter and may request the precharge. The resolution time t_r is one period at 500 MHz less the later of the two undisturbed grants, and the MTBF is e^(t_r/τ)/(T_w · 500 MHz · 1 s⁻¹). A late decision in fact only delays los or the precharge, so this count is conservative. The fit is tested on made-up logs with a known τ and aperture in tests/cases/arbiter (`python3 tests/cases/arbiter/test_arbiter.py`).

## Results

### Detector bench

`benches/blocks/run missing_edge_detector CORNER`, schematic, commit 4033f3c, with the backstop comparator at a quarter of its currents. In the second table the first figure of each pair is the same bench on commits a62ea85 (tt, ss_cold) and 823c63b (ss_hot, ff_cold), which hold the full-current comparator and the same detector otherwise.

| Figure (missing_edge_detector) | tt | ss_hot | ff_cold | ss_cold | ff_hot_low | tt_passive_high | tt_passive_low |
|---|---|---|---|---|---|---|---|
| timeout_ns | 11.60 | 15.86 | 8.47 | 14.89 | 9.70 | 14.18 | 9.31 |
| los_flag_ns | 11.90 | 16.32 | 8.70 | 15.29 | 9.98 | 14.49 | 9.61 |
| backstop_ns | 22.42 | 31.09 | 15.86 | 31.63 | 17.24 | 27.80 | 17.64 |
| backstop_ratio | 1.93 | 1.96 | 1.87 | 2.12 | 1.78 | 1.96 | 1.90 |
| backstop_release_ps | 238 | 309 | 194 | 298 | 222 | 238 | 238 |
| flag_clear_ps | 525 | 710 | 387 | 738 | 486 | 525 | 525 |
| flag_stop_low_peak_v | 0.0026 | 0.0056 | 0.0021 | 0.0012 | 0.0264 | 0.0026 | 0.0026 |
| backstop_stop_low_peak_v | 0.0004 | 0.0004 | 0.0004 | 0.0003 | 0.0008 | 0.0004 | 0.0004 |
| los_width_periods | 2.13 | 2.18 | 2.10 | 2.18 | 2.12 | 2.13 | 2.13 |
| false_flags | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| power_mw (400 MHz) | 0.338 | 0.299 | 0.405 | 0.276 | 0.368 | 0.330 | 0.351 |
| CPU (s) | 89 | 91 | 92 | 90 | 91 | 87 | 84 |

| Figure, before and after the change | tt | ss_hot | ff_cold | ss_cold |
|---|---|---|---|---|
| timeout_ns | 11.610, 11.600 | 15.883, 15.862 | 8.480, 8.470 | 14.893, 14.890 |
| los_flag_ns | 11.903, 11.903 | 16.276, 16.317 | 8.706, 8.698 | 15.274, 15.285 |
| backstop_ns | 21.59, 22.42 | 29.24, 31.09 | 15.86, 15.86 | 28.98, 31.63 |
| backstop_ratio | 1.86, 1.93 | 1.84, 1.96 | 1.87, 1.87 | 1.95, 2.12 |
| power_mw (400 MHz) | 0.368, 0.338 | 0.318, 0.299 | 0.450, 0.405 | 0.294, 0.276 |

backstop_release_ps, flag_clear_ps, the two stop-low peaks, los_width_periods and false_flags did not move. The timeout is 4 to 21 ps shorter and los_flag_ns moved by −8 to +41 ps, although the first timer and comparator did not change. The backstop comparator's input pair shares vtrip with the first, so the likely path is coupling onto vtrip, but this was not traced. ff_hot_low and the passive crossings had not been run on the flag before.

A probe of the first stop high at tt and ss_cold, the detector bench's netlist run to 70 ns with the time at which each timer crosses vtrip measured (a scratch deck outside the benches, 22 CPU s a run), puts the later backstop in the comparator's response. From the backstop timer's crossing of vtrip to backstop_trip at 0.9 V it took 2.12 ns at tt and 4.87 ns at ss_cold, against 1.15 and 2.05 ns with the full-current comparator, while the crossing itself came 0.14 and 0.21 ns sooner. The backstop timer falls at only 23 to 32 mV/ns there, and at a quarter of the current the comparator's nodes move four times slower, which is most likely why it needs that much longer to be driven past its threshold. The first comparator took 1.10 ns at tt and 1.72 ns at ss_cold with either backstop comparator.

### Return sweep

The three corners and ss, 1.71 V, −40 °C come from `signoff sim signoff/bietap.toml los_return --corner CORNER`, one corner a command. Each such command also runs the row los_return_pulse_cold at the same corner with temp = −40, so the ss_hot command gives the −40 °C point (a separate `--at temp=-40` run was not needed), and the ff_cold command runs ff_cold twice. The ff_cold command was started before the change of the bench, so its first run took the five-cycle deck, and the column gives its second. The crossings come from `benches/blocks/run los_return CORNER`. Schematic, commit 709b079, 48 transients a point. The CPU of a signoff run is its ngspice process's user and system time, read from /proc every 2 s while it ran, and each command's total from `/usr/bin/time` is 5 to 8 s above the sum of its two runs. The crossings' CPU is the user and system time from `/usr/bin/time`.

| Figure (los_return) | tt | ss_hot | ff_cold | ss, 1.71 V, −40 °C | ff_hot_low | tt_passive_high | tt_passive_low |
|---|---|---|---|---|---|---|---|
| min_pulse_pct | 49.40 | 48.66 | 49.45 | 48.38 | 49.44 | 49.11 | 49.30 |
| worst case, rate, gap | 2, 250 MHz, 11.56 ns | 1, 500 MHz, 15.82 ns | 3, 400 MHz, 16.81 ns | 5, 500 MHz, 33.36 ns | 2, 500 MHz, 9.64 ns | 3, 250 MHz, 29.43 ns | 2, 250 MHz, 9.28 ns |
| los_min_width_periods | 2.57 | 2.49 | 2.60 | 2.52 | 2.04 | 2.57 | 2.57 |
| part_pulses | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| decisions_crossed | 12 | 12 | 12 | 12 | 12 | 12 | 12 |
| stop_low_backstops | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| CPU (s) | 446 | 441 | 889 | 578 | 373 | 538 | 384 |

Every point keeps every pulse above 48% of a period with no part pulse, every bisection crosses its decision, and backstop stayed under 1 mV in every case 5 run. The shortest pulse of each point lies within 0.6% of a period of the other runs of its case, on both sides of the decision, so none of them comes from a cut. At ss, 1.71 V, −40 °C the 500 MHz pulses of cases 4 and 5 are 48.39% in every run. In case 3 the runs past the decision give backstop a part pulse of 0.40 to 1.22 V (0.40 to 0.42 V at −40 °C) while the returning falling edge races the second trip, and no output pulse is cut by it.

With the quarter-current comparator the backstop timer trips later, so case 3's decision moves with it. At ss, 1.71 V, −40 °C and 500 MHz it lies between gaps 32.62 and 32.69 ns, against 29.84 and 29.91 ns with the full-current comparator, and the probe times backstop 31.86 ns after the last edge.

The first runs were made on the bench at commit 4033f3c, with five cycles before the stop (table below, where a CPU marked about is the command's total less its other run, since those two runs were not sampled). At ss_hot, ff_cold and ff_hot_low they gave the same min_pulse_pct within 0.01% of a period, and los_min_width_periods differs only where the bisections landed on other gaps (2.05 against 2.60 at ff_cold). At tt the shortest pulse moved from 49.50% (case 3) to 49.40% (case 2 at 250 MHz, where the run at nearly the same gap gave 49.53% before), which was not traced. At ss, 1.71 V, −40 °C that bench failed. At 500 MHz los from the operating point falls on the third edge, 0.85 ns after it, and the reference enable's request then rose 0.11 ns after the next falling edge of refc, so the bypass gate's enable needed two more falling edges and had not opened by the stop. The measure of the bypass output found no rise, and the run failed as it should. A single probe of that run with six cycles opened the gate on the last edge, with ref_on rising 0.12 ns before refc, so the bench now runs seven.

| First runs (bench of commit 4033f3c) | tt | tt at −40 °C | ss_hot | ss, 1.71 V, −40 °C | ff_cold | ff_hot_low |
|---|---|---|---|---|---|---|
| min_pulse_pct | 49.50 | 49.38 | 48.66 | failed (48.49 in its log, no bypass pulse at 500 MHz) | 49.45 | 49.44 |
| CPU (s) | about 381 | 784 | about 425 | 532 | 716 | 342 |

### Arbiter bench

The pair and its grant buffers did not change, so the bench was run once, at ss_cold, where τ is largest. `CORNER=ss_cold benches/gates/arbiter`, schematic, commit 709b079, 35 runs, 240 CPU s. The earlier columns are the same bench on commit bd7b2f4 (the edge4 detector) and edb71b0 (the stopped_high flag with the full-current backstop comparator).

| Figure (arbiter, ss_cold) | bd7b2f4 | edb71b0 | 709b079 |
|---|---|---|---|
| tau_ps | 28.68 | 28.88 | 27.88 |
| aperture_ps | 37.6 | 36.67 | 39.09 |
| nominal_time_grant_ps | 297.6 | 297.8 | 297.7 |
| nominal_edge_grant_ps | 476.0 | 476.1 | 476.1 |
| decision_offset_ps | −180.4 | −161.6 | −162.2 |
| resolution_ps | 1524 | | 1523.9 |
| mtbf_years | 2.0e17 | 1.4e17 | 8.8e17 |
| both_granted_runs | 0 | 0 | 0 |

The grants and the decision are where they were, and τ moved by 1 ps, which moves the MTBF by a factor of 6 at a resolution time of 55 τ. The cause of that 1 ps was not traced. At the other corners the last runs are those of commit bd7b2f4:

| Figure (arbiter, bd7b2f4) | tt | ss_hot | ff_cold | ss_cold |
|---|---|---|---|---|
| tau_time_ps | 19.08 | 30.28 | 13.67 | 28.68 |
| tau_edge_ps | 21.45 | 28.29 | 15.82 | 24.45 |
| tau_ps | 21.45 | 30.28 | 15.82 | 28.68 |
| aperture_ps | 48.4 | 58.3 | 40.8 | 37.6 |
| nominal_time_grant_ps | 227.3 | 308.0 | 174.3 | 297.6 |
| nominal_edge_grant_ps | 352.7 | 472.0 | 273.9 | 476.0 |
| resolution_ps | 1647 | 1528 | 1726 | 1524 |
| mtbf_years | 2.9e27 | 9.0e15 | 3.8e41 | 2.0e17 |
| decision_offset_ps (from the expiry gap) | −127.9 | −165.8 | −104.5 | −180.4 |
| both_granted_runs | 0 | 0 | 0 | 0 |
| CPU (s) | 192 | 210 | 263 | 191 |

The NAND element of the History had τ of 180 to 210 ps at ss_cold and 52 ps at tt. The latch has 28 ps at ss_cold, under the 0.1 ns the architecture asks for, and the MTBF at one loss of reference a second is above 10^15 years at every corner run. ff_hot_low and the passive crossings have not been run on this bench.

## History

The sections below record the earlier states of the detector, the output gate and the return sweep, in the order they were built. Each is written as of its own time, so "now" in them means that state. Up to Direct clear on the tap NAND the figures were printed by `benches/blocks/run los_return` and `benches/blocks/run missing_edge_detector` at tt (1.8 V, 25 °C) unless a section names its corners. Most of the circuits they describe are gone. The arbiter of two cross-coupled NANDs became the latch of the regenerative flip-flop, the gate's delayed reference and its direct clear on the tap NAND gave way to the retimed gate, which los no longer clears asynchronously, and the edge4 mask on backstop (clk delayed by four slow inverters) was replaced by the stopped_high flag. The last two sections describe the mutual exclusion as it is and the return sweep before the flag and its case 5. Since the first sections the timer also takes its current and trip point from the bias generator (Bias generator, vctrl monitor and missing-edge detector).

### The hazard with an asynchronous clear

In bypass the output gates pass refc, and in locked mode they pass the taps, which trail refc. When the reference stops low the timer expires about 11 ns after the last rising edge, and los clears every gate. If the reference comes back just after the timeout, its first edge can pass through a gate that is still open, and the clear that follows cuts that pulse short. The old detector also let a late edge start to recharge the timer while the comparator was switching, so los could make a runt of a few percent of a period.

### Arbitrated detector

The detector now orders the timeout and a returning edge in one arbiter (two cross-coupled NANDs with a metastability filter, as in a Seitz mutual-exclusion element). One side is requested by expired and the other by the edge pulse, which is clk AND edge3 taken straight into a three-input NAND to save two gate delays. Each grant inverter takes its pull-up from the other side of the arbiter, so no grant rises while the two sides are still together.

| Winner | What follows |
|---|---|
| edge | grant_edge drives the precharge and the timer is recharged. expired falls without ever being granted, so los never moves. |
| timeout | grant_time raises los through a NOR and an 8 µm inverter, and resets the two counting flip-flops. No edge can recharge the timer until the counter holds los (count_low), so the timeout request is never withdrawn half way. |

Once the counter holds los, the next edge recharges the timer, grant_time falls and the counter leaves reset slowly as before. Two more rising edges then end los. Because the timeout request can only be withdrawn after it has been granted, los is either absent or held by the counter, and the partial reset that made the old los runt can no longer happen.

### Timing of the residual window

The arbiter decides at the timeout, so an edge that arrives just after the decision is the hard case. Its pulse is blocked only if the gate is cleared before the edge reaches the combining NAND. From one traced case (locked, 250 MHz, gap 11.1 ns) the chain is:

| Step | Delay |
|---|---|
| expired at 0.9 V to hold_time falling | 66 ps |
| hold_time to grant_time, near-simultaneous request | 180 ps |
| grant_time to los at 0.9 V | 130 ps |
| los to the gate's reset_b | 70 ps |
| reset_b to tap_on (kit dfrtn_1 reset to Q) | 165 ps |
| refc to tap at the gate in this testbench (T/8 minus the receiver's extra delay) | 346 ps |
| tap to gate output | 95 ps |

The gate alone needs about 235 ps from los to a closed NAND. In bypass refc reaches the gate at the same time as the detector, so any edge that loses the arbiter produces a cut pulse, and the window is the detector's own latency plus those 235 ps. In locked mode the tap's lead covers most of it at 250 MHz and less of it at 400 MHz. In the core, tap 1 trails refc by the receiver, stage 0 and a tap receiver as well as T/8, so its lead is larger than in this testbench. A clean bypass needs the gate's ref path to be slower than its clear path, for example about 0.6 ns of buffering between refc and the gates' ref pins, which the detector and the divider would not see.

### First testbench

`benches/blocks/los_return.spice` drives the reference receiver from a 50 Ω source with 50 ps edges. refc carries 28 fF for seven more gate ref pins (3.6 fF each) and the divider, and los carries 60 fF for eight more clear inputs, the pump freeze and the logic reset. One output gate and one output buffer into 100 fF are measured. In bypass en_ref is high and the gate's ref input is refc. In locked mode en_tap is high and the tap input is a second source, the reference delayed by T/8 through 50 Ω and two kit inverters. Six cycles run, the reference stops low, and six cycles return after a gap measured from the last rising edge at the source. Each rate and mode runs a coarse sweep of the gap, then five bisection steps for the smallest gap at which los rises. The sweep was first fixed to start at 10.0 ns and now follows the detector's timeout at each corner (see Corners).

For every gap the bench times every whole high pulse and low gap at the buffer output, the los pulse at vdd/2, and counts part pulses (rises past 0.3 V that never reach 1.5 V). A los that rises past 0.3 V but not vdd/2 is counted as a width of zero. The log keeps one line per gap.

### First results

| Figure (los_return, tt) | Arbiter not fitted | Arbitrated detector |
|---|---|---|
| min_pulse_pct | 2.41 (locked, 250 MHz, gap 10.95 ns) | 2.52 (bypass, 250 MHz, gap 11.30 ns), fails |
| los_min_width_periods | 0 (a los part pulse, bypass 250 MHz, gap 10.525 ns) | 1.89 (locked, 250 MHz, gap 10.9625 ns) |
| part_pulses | not counted | 4 |
| gaps_run | 120 | 120 |

With the old detector the sweep ran from 9.7 ns. That run stopped on a testbench fault at its last gap (since fixed), and its figures were taken from the per-gap lines of its log. The decision sat at 10.52 ns, and runts appeared from there up to 11.25 ns in bypass and 10.95 ns in locked mode at 250 MHz, and up to 11.2 and 11.1 ns at 400 MHz. los made pulses of 0.036 and 0.064 periods near the decision.

Per case, with the arbitrated detector:

| Case | los rises from gap | gaps with a pulse under 40% | worst pulse | shortest los |
|---|---|---|---|---|
| bypass, 250 MHz | 10.964 ns | 10.964 to 11.30 ns | 2.52% at 11.30 ns | 2.05 periods |
| locked, 250 MHz | 10.963 ns | 10.963 to 11.05 ns | 2.98% at 11.05 ns | 1.89 periods |
| bypass, 400 MHz | 10.969 ns | 10.969 to 11.30 ns | 4.44% at 11.30 ns | 2.08 periods |
| locked, 400 MHz | 10.969 ns | 10.969 to 11.20 ns | 4.45% at 11.20 ns | 2.08 periods |

The window of bad gaps shrank from about 430 ps to 90 ps in locked mode at 250 MHz, and from about 560 ps to 230 ps at 400 MHz. In bypass at 250 MHz it went from about 730 ps to 340 ps, and what is left is set by the gate's clear path as explained above.

After this first attempt the output runt was not fixed. The los runt was, but los can be a little under two periods from its own rise when the arbiter resolves late, because the edge that lost is still the one that recharges the timer (1.89 periods at gap 10.9625 ns, locked, 250 MHz).

### Detector bench after the change

`benches/blocks/run missing_edge_detector` at tt still passes. The timeout is about 0.4 ns longer because the precharge now goes through the arbiter, and power rose with the arbiter and the larger precharge drive.

| Figure | Before | Now |
|---|---|---|
| timeout_ns | 10.55 | 10.94 |
| los_flag_ns | 10.93 | 11.16 |
| los_width_periods (from the first returning edge) | 2.07 | 2.13 |
| false_flags | 0 | 0 |
| timer_low_400_v, timer_low_250_v | 1.56, 1.34 | 1.57, 1.36 |
| power_mw at 400 MHz | 0.111 | 0.198 |

### Delaying the reference inside the output gate

The arbitrated detector leaves a window because in bypass refc reaches a gate's ref pin as early as it reaches the detector. The gate now delays its own reference and lets clear close the reference NAND directly, so a los raised against a returning edge closes the gate before that edge gets through.

| Part | What it does |
|---|---|
| Gated input stage | ref_gated = NOT(ref AND (en_ref OR ref_on)). The delay runs only in bypass or while ref_on is still high, so in locked mode it draws nothing. |
| Two long-channel inverters (L = 0.8 µm) and a 0.65/1.3 µm inverter | About 0.8 ns of delay into ref_late, which feeds the reference NAND and the clock of the reference flip-flop. The flip-flop sees the same edge as the NAND, so ref_on still changes only while ref_late is low. |
| Reference NAND with a third input | reset_b sits at the bottom of the series stack with its own pull-up, so clear lifts ref_b about 165 ps sooner than through the flip-flop reset. |

The tap path is unchanged. Its NAND, flip-flop and pins are as before, so the tap pin is still 6.81 fF and the gate rise and fall on the tap path are unchanged.

The timing reasons are these. Near the decision the clear (reset_b falling) came up to about 0.73 ns after the returning refc edge at the gate (the 18% pulse at gap 10.964 ns, bypass, 250 MHz, in the first attempt). Taking the flip-flop out of the clear path saves about 165 ps, so about 0.57 ns must be covered, and the 0.8 ns added delay leaves roughly 0.2 ns of margin at that point. An edge closer to the decision makes the arbiter slower still, so the margin shrinks without a hard bound there. The testbench prints it as clear_lead_ps, the smallest lead of reset_b over the edge at the NAND among the gaps where los rose.

In locked mode the tap has to be later than the clear in the same way. In the core c1 trails refc by stage 0 (T/8) and a tap receiver (453 ps), plus the receiver's ip-to-refc offset. The first testbench made the tap from the source through two kit inverters, which gave a lead of only T/8 − 154 ps, shorter than in the core by more than a tap receiver. The tap source now runs T/8 + 0.58 ns behind the reference, which gives a lead of T/8 + 455 ps at the gate pins (955 ps at 250 MHz, 767 ps at 400 MHz), printed per case. That leaves out the ip-to-refc offset, so it is the earlier of the two.

#### Testbench changes

refc now carries 28 fF for seven more ref pins (3.6 fF each) and the divider, since the gate's ref pin is lighter. The decision moved from 10.964 ns to 10.949 ns at 250 MHz because of that. The output gate testbench now asserts its last clear 0.9 period after a ref rising edge, where the delayed bypass output is low. At 0.7 period it fell inside the delayed high phase and cut that pulse to 45.6%. It also prints the bypass duty distortion and the supply power in bypass.

#### Results

`benches/blocks/run los_return` at tt, from the schematic, with the same sweep as before (120 gaps):

| Figure (los_return, tt) | Arbitrated detector, gate as before | Delayed reference in the gate |
|---|---|---|
| min_pulse_pct | 2.52 (bypass, 250 MHz, gap 11.30 ns), fails | 49.05 (bypass, 400 MHz, an ordinary pulse), passes |
| los_min_width_periods | 1.89 | 2.07 |
| part_pulses | 4 | 0 |
| clear_lead_ps | not measured | 251 (locked, 400 MHz, gap 10.956 ns) |
| gaps_run | 120 | 120 |

| Case | los rises from gap | tap leads refc by | smallest clear lead |
|---|---|---|---|
| bypass, 250 MHz | 10.950 ns | | 291 ps at 10.950 ns |
| locked, 250 MHz | 10.949 ns | 955 ps | 406 ps at 10.949 ns |
| bypass, 400 MHz | 10.956 ns | | 296 ps at 10.956 ns |
| locked, 400 MHz | 10.956 ns | 767 ps | 251 ps at 10.956 ns |

No pulse under 49% of a period came out in any case. The smallest clear leads sit at the first gap where los rises, as expected from the slower arbiter there. A shorter sweep with the gap bisected a step closer (10.9547 ns at 400 MHz) and the earlier 0.7 ns version of the delay gave a lead of 59 ps in bypass, so the 0.8 ns delay leaves about 160 ps at that point.

`benches/blocks/run output_gate` at tt, from the schematic:

| Figure (output_gate) | Before | Now |
|---|---|---|
| min_pulse_pct | 49.75 | 49.65 |
| gate_rise_ps, gate_fall_ps | 99.67, 104.05 | 99.67, 104.05 |
| gate_skew_ps | 4.38 | 4.38 |
| path_duty_distortion_ps | 8.05 | 8.04 |
| bypass_rise_ps, bypass_fall_ps | 107.95, 109.71 | 922.1, 923.7 |
| bypass_duty_distortion_ps | 1.76 | 1.57 |
| tap_input_ff | 6.81 | 6.81 |
| ref_input_ff | 5.76 | 3.56 |
| gate_power_mw (tap mode, 400 MHz) | 0.046 | 0.039 |
| bypass_power_mw (400 MHz) | 0.052 | 0.103 |

In locked mode the eight gates draw about 0.055 mW less than before, because the reference flip-flop clock and the ref pins no longer switch, so the nine gate and buffer pairs come to about 1.97 mW against their 2.0 mW share. In bypass each gate takes 0.05 mW more for the delay, about 0.40 mW for the eight. Bypass moves every output about 0.81 ns later relative to refc.

The long-channel stages make the bypass duty sensitive to sizing. With L = 0.8 µm a change of the first pfet from 1.2 to 1.1 µm moved the bypass duty distortion from 1.6 to 64 ps, because each stage's delay depends strongly on the slow edge it receives. The corners are likely to show tens of picoseconds of bypass duty distortion, and they have not been run.

The design failures met on the way are kept in Design notes.

### Corners

The timeout moves by more than a nanosecond across the corners, so a fixed range of gaps does not always reach the decision. With the sweep fixed at 10.0 to 11.6 ns, los never rose at ss_hot, and the bisection then worked down to gaps under one period and reported a 5.7% pulse made by the shortened input itself. At ff_cold los rose at every gap, so the decision lay below the range. Neither run tested the hazard.

The testbench now finds the decision at each corner. Each case first runs once with no return and times los at vdd/2 from the last rising edge at the source. The coarse sweep then starts 0.9 ns before that time (33 steps of 50 ps at 250 MHz, 17 of 100 ps at 400 MHz), and the bisection starts from the last coarse gap with los low and the first with los set. If a case has no such pair, its bisection is skipped, no min_pulse_pct is printed, and the deck ends with an error so the run fails. Levels and thresholds follow the corner's vdd. The three corners were run with `signoff sim signoff/bietap.toml los_return --corner tt,ss_hot,ff_cold -j 3`, on the schematic, and took 5.4 to 5.8 minutes each.

| Corner | los with no return | los low up to, set from (locked, 400 MHz) |
|---|---|---|
| tt | 11.42 to 11.43 ns | 10.9519, 10.9550 ns |
| ss_hot | 12.26 to 12.27 ns | 11.6600, 11.6632 ns |
| ff_cold | 10.35 to 10.37 ns | 9.9763, 9.9794 ns |

The decision sits 0.39 to 0.59 ns before the los time, and every case crossed it at every corner.

| Figure (los_return) | tt | ss_hot | ff_cold |
|---|---|---|---|
| min_pulse_pct | 49.05 | 6.72, fails | 49.42 |
| worst case and gap | bypass, 400 MHz, an ordinary pulse | locked, 400 MHz, 11.6663 ns | locked, 400 MHz, an ordinary pulse |
| los_min_width_periods | 2.04 | 2.06 | 2.04 |
| part_pulses | 0 | 0 | 0 |
| clear_lead_ps | 181 | −42 | 158 |
| cases_crossed | 4 | 4 | 4 |
| gaps_run | 120 | 120 | 120 |

At ss_hot the failure is confined to locked mode at 400 MHz and to the last two bisection gaps. At 11.6663 ns reset_b falls 78 ps before the returning tap edge reaches the gate, yet a 168 ps pulse (6.7%) gets out. At 11.6632 ns the edge comes 42 ps before reset_b and a 329 ps pulse (13.2%) gets out, with los held for 3.05 periods. A lead of 136 ps at 11.6725 ns is still enough. The tap NAND has no clear input of its own and closes only when the tap flip-flop's reset brings tap_on low, so clear has to lead the tap edge by that reset time, which is longer at ss_hot. Close to the decision the arbiter takes longer to resolve, and the lead shrinks without a fixed bound. The tap leads refc by 738 ps at ss_hot and 400 MHz, against 927 ps at 250 MHz, where the smallest clear lead was 158 ps and every pulse stayed whole. In bypass the reference NAND is closed by reset_b directly, and its smallest lead at ss_hot was 367 ps.

At ss_hot the bypass outputs at 400 MHz are 43.7% high at every gap, including the cycles before the stop. This is the bypass duty distortion of the long-channel reference delay, as expected above. It passes the 40% limit, but with little margin.

At tt the figures differ slightly from the results table above because the bisection now starts from a different coarse range and lands on different gaps. The smallest clear lead at tt is 181 ps (bypass, 250 MHz, gap 10.9488 ns).

### Direct clear on the tap NAND

The ss_hot failure came from the tap NAND, which closed only when the tap flip-flop's reset brought tap_on low. The tap NAND now has reset_b as a third series nfet at the bottom of its stack and its own pull-up, in the same way as the reference NAND, so a clear lifts tap_b without waiting for the flip-flop.

| Device | Size (W/L in µm) | Why |
|---|---|---|
| XMN2 (tap) | 1.3/0.15, as before | The tap pin stays at 6.81 fF, which is part of the equal load on every tap-receiver output. |
| XMN3 (tap_on), XMN15 (reset_b) | 2.3/0.15 each | Three in series, widened below the tap device so the gate rise and the skew stay where they were with two. |
| XMP15 (reset_b pull-up) | 1.3/0.15 | As XMP14 in the reference NAND. 0.84 µm saved 1 ps of gate fall but took 70 ps longer to close the gate at ss_hot. |
| XMN1 (clear inverter nfet) | 1.0/0.15, was 0.42 | reset_b now drives both NANDs. With 0.42 µm it fell 146 ps after clear at ss_hot (109 ps before the change), and the gate took 400 ps to close against 280 ps now. |

The widths of XMN3 and XMN15 were set with `benches/blocks/run output_gate` at tt. At 2.6 µm the gate rise is 101.0 ps, but the drain of XMP15 on tap_b slows the fall to 107.5 ps, and the skew grows to 6.5 ps. At 2.3 µm both edges move by about 3.5 ps and the skew and duty distortion are kept.

The clear timing was measured with a short deck in which the tap is held high and clear rises through 1 kΩ, loaded with the output buffer, from the schematic.

| Clear timing (tap held high) | Before, tt | Now, tt | Before, ss_hot | Now, ss_hot |
|---|---|---|---|---|
| clear to reset_b at vdd/2 | 77 ps | 55 ps | 109 ps | 70 ps |
| clear to tap_on at vdd/2 | 250 ps | 220 ps | 360 ps | 301 ps |
| clear to gate output falling at vdd/2 | 381 ps | 225 ps | 526 ps | 280 ps |
| clear input capacitance | 3.61 fF | 4.48 fF | | |

The clear pin grows by 0.87 fF, so eight more gates add about 7 fF to los. The los_return testbench still loads los with 60 fF, which does not include that. In the core los drives eight clear pins (36 fF at 4.48 fF each), the freeze gate (about 2 fF) and its 10 fF route, about 48 fF before the logic's reset input, while the testbench puts 60 fF on los besides its one real gate, so the testbench is still the heavier of the two.

`benches/blocks/run output_gate` at tt, from the schematic:

| Figure (output_gate) | Before | Now |
|---|---|---|
| min_pulse_pct | 49.65 | 49.66 |
| gate_rise_ps, gate_fall_ps | 99.67, 104.05 | 103.22, 107.57 |
| gate_skew_ps | 4.38 | 4.35 |
| path_rise_ps, path_fall_ps | 250.36, 258.40 | 254.22, 262.24 |
| path_duty_distortion_ps | 8.04 | 8.02 |
| bypass_rise_ps, bypass_fall_ps | 922.1, 923.7 | 922.1, 923.7 |
| bypass_duty_distortion_ps | 1.57 | 1.56 |
| tap_input_ff | 6.808 | 6.803 |
| ref_input_ff | 3.56 | 3.56 |
| gate_power_mw (tap mode, 400 MHz) | 0.039 | 0.040 |
| bypass_power_mw (400 MHz) | 0.103 | 0.103 |

Every tap output moves about 3.8 ps later through the gate and buffer. The move is the same on all eight, so it is common to the loop and shifts no phase against another.

`signoff sim signoff/bietap.toml los_return --corner tt,ss_hot,ff_cold -j 3`, from the schematic, with the same sweep as in Corners (120 gaps per corner, 5.8 minutes):

| Figure (los_return) | tt | ss_hot | ff_cold |
|---|---|---|---|
| min_pulse_pct | 49.05 | 43.74 | 49.41 |
| worst case and gap | bypass, 400 MHz, 10.53 ns, an ordinary pulse | bypass, 400 MHz, 11.36 ns, an ordinary pulse | locked, 400 MHz, 9.47 ns, an ordinary pulse |
| los_min_width_periods | 2.04 | 2.06 | 2.04 |
| part_pulses | 0 | 0 | 0 |
| clear_lead_ps | 205.5 | 0.44 | 173.0 |
| cases_crossed | 4 | 4 | 4 |
| gaps_run | 120 | 120 | 120 |

All three corners pass the 40% limit. At ss_hot the worst pulse is now the 43.7% bypass duty at 400 MHz, which is there at every gap and comes from the long-channel reference delay (see Corners), not from the return.

In locked mode at ss_hot and 400 MHz the gaps that failed before now give whole pulses:

| Gap (locked, 400 MHz, ss_hot) | Before: clear lead, pulse | Now: clear lead, pulse |
|---|---|---|
| 11.6632 ns | −42 ps, 13.2% | 0.44 ps, 49.6% (los 3.05 periods) |
| 11.6663 ns | 78 ps, 6.7% | 121 ps, 49.6% |
| 11.6725 ns | 136 ps, whole | 180 ps, 49.6% |

The leads grew by about 43 ps because the wider clear inverter brings reset_b down sooner, and the pulse is whole even at a lead of 0.44 ps because reset_b now cuts the tap NAND's pull-down directly. The smallest leads at the other cases are 202 ps (locked, 250 MHz) and 409 ps (bypass, 250 MHz) at ss_hot, 245 ps (locked, 400 MHz) at tt, and 173 ps (bypass, 250 MHz) at ff_cold.

The lead at the gap closest to the decision is still not bounded. The arbiter resolves more slowly as the gap approaches the decision, and at 11.6632 ns it held los for 3.05 periods. A gap bisected closer than 3 ps could make the tap edge arrive before the clear. How far before it may come without cutting a pulse has not been measured.

### Arbiter resolution and MTBF

The arbiter has no bounded resolution time. When the returning edge and the timeout request come almost together, the two NANDs start near their balance point and part only as fast as their own loop gain lets them, so a grant comes later by about τ·ln(T_w/Δ), where Δ is the edge's distance from the decision and T_w the window inside which the arbiter is slowed at all. For one loss of reference a second with a 400 MHz reference the usual estimate is

    MTBF = exp(t_a / τ) / (T_w · f_ref · f_loss),  f_ref = 400 MHz, f_loss = 1 per second

where t_a is the time the arbiter may take beyond its usual grant before the decision matters, here before the clear (reset_b falling) no longer leads the returning edge at the gate.

`CORNER=NAME benches/gates/arbiter` measures this on the schematic, run by hand outside signoff. Its deck drives the reference receiver through 50 Ω at 400 MHz, feeds the detector from the bias generator, and holds one gate in bypass with its buffer into 100 fF, the case where refc reaches the gate as early as the detector. The reference stops low after three cycles and returns after a gap. The bench times los with no return, sweeps the gap in 100 ps steps from 1 ns before that until los rises, and then bisects the gap onto the decision 16 times with the tolerances tightened to reltol = 1e−5, because trajectories this close to balance part at the scale of the numerical error. Only tt was run. It was stopped after 31 CPU minutes, in its sixteenth bisection, so the bench printed no figures, and the numbers below were read from the 22 runs in its log (build/gates/arbiter/tt/arbiter.log). ss_hot and ff_cold were not run.

| Gap beyond the first sweep point, 10.49 ns (ps) | Winner | Grant after its request (ns) | Clear lead over the edge at the gate (ps) |
|---|---|---|---|
| 400.000 | edge | 0.200 | |
| 500.000 | edge | 0.250 | |
| 546.875 | edge | 0.400 | |
| 548.828 | edge | 0.499 | |
| 549.023 to 549.048 | edge | 0.545 | |
| 549.051 to 549.121 | edge, then timeout | 0.615, then 0.860 | −235 |
| 549.219 | timeout | 0.453 | 164 |
| 550.000 | timeout | 0.319 | 297 |
| 600.000 | timeout | 0.152 | 512 |

On the edge side the grant grows by τ = 37 ps per factor of e closer to the decision (a fit over the five runs from 5.3 to 0.03 ps from it), and it starts to slow between 150 and 50 ps from the decision. On the timeout side the clear lead plus the run's extra resolution time is 465 to 512 ps, so t_a would be about 465 ps, and with T_w taken where the fit meets the usual grant the formula would give an MTBF of the order of weeks.

That is not what limits the design. The edge request is a pulse (clk AND edge3). When the arbiter is still balanced as it ends, as it is for gaps from 549.051 to 549.121 ps, grant_edge rises late at 0.615 ns and the timeout is then granted as well, 0.86 ns after expired, most likely because the precharge, started late, has not yet brought expired down. los then reaches the gate 235 ps after the returning edge, and the bypass pulse in flight is cut. Every run in that band gave the same times, so the band is not a numerical effect of the bisection. It is between 0.07 and 0.17 ps wide (the runs on either side, at 549.048 and 549.219 ps, resolved cleanly), so with a returning edge at any phase

    MTBF = 1 / (band · f_ref · f_loss) = 1 / (0.07 to 0.17 ps · 400 MHz · 1 per second) = 4 to 10 hours

at tt in bypass. Locked mode was not run. There the tap skips the gate's reference delay but trails refc by the line and T/8, so its lead is different, and whether it covers the 235 ps is not known. The fix belongs in the detector: the edge request has to be held until the arbiter has granted one side (for example latched by the edge pulse and cleared by grant_edge or grant_time), so that a withdrawn request can never hand the timeout a late grant.

### Cheaper return sweep

The sweep above cost about 55 CPU minutes a corner, 124 transients of about 22 CPU seconds each. We timed single runs at tt with ngspice's `rusage`. The operating point takes under a second with KLU. An iteration costs about 2 ms, nearly all of it in loading some 330 devices, and the step stays at its limit of t/200 through every clocked cycle, so a run costs in proportion to the cycles it simulates. The stop itself is cheap.

The bench (`benches/blocks/los_return.spice`) now works as follows.

- Both modes run in the same transient. One gate is in bypass with its tap pin grounded, the other is locked on the tap stand-in, and both share refc and los. refc carries six more ref pins and the divider (24.4 fF), the same total load as before. los carries six more clear inputs, the pump freeze, the logic reset and wiring (51 fF), 4.5 fF less than before and still more than in the core.
- Three cycles run before the stop. From the operating point los is set and falls on the third edge, which opens both gates. Four cycles return, because after a timeout los falls on the third returning edge, or on the fourth when the arbiter was slow.
- For each rate (250, 400 and 500 MHz) the first run returns 20 ns late, long after any timeout. It times expired and the returning edge at refc, which gives the gap at which that edge reaches refc as expired rises. The decision lies 13 to 46 ps before that gap at tt, ss_hot and ff_cold.
- Five bisections then run from 80 ps before to 20 ps after that gap and end 3.1 ps apart, as the old bisection did at 400 MHz. A rate whose bisection saw only one side of the decision fails the run.
- The step is t/100 but no less than 25 ps. At 400 MHz that kept every pulse width within 0.45 ps of a run at t/200.

The late runs measure the gates reopening after a full loss of reference, and every run counts whole pulses, low gaps and part pulses at both outputs as before. 500 MHz is new, and at ss_hot its bypass duty sets the figure.

`signoff sim signoff/bietap.toml los_return --corner CORNER`, schematic, with the detector before the held request of the next section:

| Shortest pulse (%) | CI run, tt | Now, tt | CI run, ss_hot | Now, ss_hot |
|---|---|---|---|---|
| 250 MHz, both modes | 49.65 | 49.59 | 49.59 | 49.59 |
| 400 MHz, both modes | 49.40 | 49.39 | 48.97 | 48.99 |
| 500 MHz, both modes | | 49.29 | | 48.07 |
| min_pulse_pct | 49.40 | 49.29 | 48.97 | 48.07 |
| transients | 124 | 18 | 124 | 21 |
| CPU | about 55 min | 4.1 min | about 55 min | 5.6 min |

The ss_hot column comes from an earlier form of the bench, with six bisections over a 120 ps window and a step of t/100 at every rate (21 transients). At 250 and 400 MHz the figures move by 0.05% of a period or less (2.2 ps at most), which is the change of step and of loads around the second gate.

### Held edge request

The detector now holds the edge request in a latch until the timeout request is gone. The edge pulse (clk AND edge3) still drives the arbiter directly and sets the latch as well, and the latch adds a third path into the edge side of the arbiter, beside the clk and edge3 pair. The latch is reset once the precharge has run for three gate delays and expired has fallen, and reset wins over set. An edge that is still undecided when its pulse ends therefore keeps its request, and the timeout can only be granted if it wins outright.

| Device | Size (W/L in µm) | Why |
|---|---|---|
| XMNB4, held request into the arbiter | 2/0.15 | As strong as one of the clk and edge3 pair |
| XMPB4, in series with the clk and edge3 pull-ups | 8/0.15 | Four times XMPB1, so the end of the pulse still releases the edge side quickly |
| XMNH1 to XMNH4, XMPH1 to XMPH4, latch gate | 0.5 to 1/0.15 | Small, since clk is refc |
| XMNH5, XMPH5, latch output | 2/0.15, 4/0.15 | Drive XMNB4, XMPB4 and the feedback pair |
| XMNS1 to XMNS3, XMPS1 to XMPS3, delay from charge_b | 0.5/0.15, 1/0.15 | Minimum load on charge_b |
| XMNS4, XMNS5, XMPS4, XMPS5, reset NAND with expired_b | 1 and 0.5/0.15 | Light load on expired_b, which also drives the arbiter request |

An ordinary edge resets the latch inside its pulse, so the pulse still sets the precharge. The series pfet makes the precharge end about 70 ps later, and the timeout grows by the same amount. From the operating point the latch may sit between its states, and it settles before the first edge.

`benches/blocks/run missing_edge_detector tt`, schematic:

| Figure | Before | Held request |
|---|---|---|
| timeout_ns | 11.08 | 11.16 |
| los_flag_ns | 11.26 | 11.33 |
| los_width_periods | 2.13 | 2.13 |
| false_flags | 0 | 0 |
| timer_low_400_v | 1.683 | 1.689 |
| power_mw | 0.222 | 0.308 |

The latch and its reset path switch every cycle, which adds 86 µW at 400 MHz.

The same bench at the other corners and the crossings, on the netlists of commit d9ce6d7 (`benches/blocks/run missing_edge_detector CORNER`, schematic). The tt column is a run of the same commit and repeats the table above.

| Figure (held request) | tt | ss_hot | ff_cold | ss_cold | ff_hot_low | tt, passives high | tt, passives low |
|---|---|---|---|---|---|---|---|
| timeout_ns | 11.16 | 15.27 | 8.13 | 14.15 | 9.36 | 13.73 | 8.87 |
| los_flag_ns | 11.33 | 15.50 | 8.27 | 14.38 | 9.53 | 13.90 | 9.05 |
| los_width_periods | 2.13 | 2.17 | 2.10 | 2.18 | 2.12 | 2.13 | 2.13 |
| false_flags | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| timer_low_400_v (vtrip is 23/36 of vdd) | 1.689 | 1.647 | 1.705 | 1.625 | 1.584 | 1.714 | 1.646 |
| power_mw | 0.308 | 0.274 | 0.362 | 0.254 | 0.323 | 0.301 | 0.317 |

The timeout stays inside the 7 to 17 ns window everywhere (8.13 to 15.27 ns). Against the detector before the latch the timeout is 0.06 to 0.13 ns longer and the power 0.08 to 0.10 mW higher at every corner and crossing. The crossing runs are kept in full in runs/gates_crossings.txt.

`signoff sim signoff/bietap.toml los_return --corner CORNER`, schematic, with the held request:

| Figure (los_return) | tt | ss_hot | ff_cold |
|---|---|---|---|
| min_pulse_pct | 49.29 | 48.10 | 49.25 |
| shortest pulse at 250, 400 and 500 MHz (%) | 49.59, 49.40, 49.29 | 49.62, 48.77, 48.10 | 49.67, 49.40, 49.25 |
| decision, from the expiry gap | −28 to −35 ps | −51 to −53 ps | −13 to −22 ps |
| clear_lead_ps | 145.1 | 51.6 | 160.5 |
| los_min_width_periods | 2.06 | 2.05 | 2.04 |
| part_pulses | 0 | 0 | 0 |
| rates_crossed, gaps_run | 3, 18 | 3, 18 | 3, 18 |
| CPU | 3.9 min | 4.4 min | 5.6 min |

At ss_hot and 400 MHz the bypass pulse is 0.22% of a period (5.5 ps) shorter than before the latch. The latch puts about 1.5 fF more on refc, whose duty at ss_hot is already the weakest point of the reference path. The decision at ss_hot sits 27 ps inside the early end of the bisection window, the least margin of the three corners.

At the ss_cold crossing (`benches/blocks/run los_return ss_cold`, outside CI) the bench finds cut pulses. Just past the decision the timeout is granted about 0.7 ns late, los is held for 2.8 to 2.9 periods, and the clear trails the returning edge.

| ss_cold, closest gap where los is set | Held request | Before the latch |
|---|---|---|
| 250 MHz | whole pulses, clear lead 138 ps | 4.43%, a part pulse, clear lead −384 ps |
| 400 MHz | 25.29%, clear lead −528 ps | 7.39%, clear lead −571 ps |
| 500 MHz | 32.41%, clear lead −546 ps | 5.36% and 7.93%, part pulses, clear lead −110 and −621 ps |
| min_pulse_pct | 25.29 | 4.43 |
| decision, from the expiry gap | −49 to −52 ps | −47 to −50 ps |

Both columns come from the bench of the section Cheaper return sweep, the second with the detector file before the latch. The latch makes the cut pulses wider and fewer but does not remove them. The cause is the arbiter's slow resolution at −40 °C and 1.71 V, traced in the section Late timeout at ss_cold.

#### Arbiter bench

`CORNER=NAME benches/gates/arbiter` now carries a bypass gate and a locked gate, as the return sweep does, and its deck first runs a probe that returns 20 ns late at normal tolerances. The probe gives the undisturbed grant (nominal) and the gap at which the returning edge reaches refc as expired rises. Sixteen bisections then run from 90 ps before to 30 ps after that gap at reltol = 1e−4, ten times tighter than the probe. At 1e−5, as before, one run took about 290 CPU seconds, against 33 to 48 now. At 1e−4 the grant stops growing about 0.1 ps from the decision (the plateau in the table below). We cannot tell from these runs whether that plateau is numerical or set by the end of the edge pulse, so τ is fitted to the timeout side between 30 ps and that plateau, and T_w is where the fit meets the probe's grant. t_a is the median, over the fitted runs, of each gate's clear lead over its returning edge plus the run's extra resolution time.

| Figure (arbiter bench, schematic) | tt | ss_hot | ff_cold |
|---|---|---|---|
| runs with both sides granted, of 16 | 0 | 0 | 0 |
| decision, from the expiry gap | −37.4 ps | −53.1 ps | −24.2 ps |
| nominal grant | 106.6 ps | 136.3 ps | 87.1 ps |
| τ (fitted points) | 52.4 ps (6) | 64.8 ps (4) | 34.5 ps (5) |
| T_w | 67.5 ps | 94.3 ps | 106.6 ps |
| grant on the plateau, after expired | 514 ps | 666 ps | 390 ps |
| t_a, bypass | 512 ps | 759 ps | 379 ps |
| t_a, locked | 448 ps | 326 ps | 541 ps |
| worst clear lead, bypass | 102 ps | 221 ps | 75 ps |
| worst clear lead, locked | 39 ps | −213 ps | 236 ps |
| MTBF, bypass | 181 h | 897 h | 386 h |
| MTBF, locked | 54 h | 1.1 h | 42 000 h |
| CPU | 643 s | 560 s | 816 s |

The band in which both sides were granted is gone at every corner, down to 1 fs from the decision. Note that the old band was found at 1e−5 and lay within 0.2 ps of the decision, where the runs at 1e−4 sit on their plateau, so its absence rests on the latch's logic as much as on these runs. The MTBF is now set by the arbiter's own resolution against the gate's clear path. At one loss of reference a second at 400 MHz it is 181 to 897 hours in bypass and 54 to 42 000 hours in locked mode, except in locked mode at ss_hot. There a timeout that wins by less than about 8 ps clears the locked gate after the stand-in's tap edge has reached it, by up to 213 ps on the plateau, and the fit gives 1.1 hours. At tt and ff_cold every clear still led its edge on the plateau, so those figures are the extrapolation of the fit, not runs that cut a pulse. The stand-in trails the reference by T/8 + 0.58 ns at every corner, while the core's tap 1 trails it by the receiver, stage 0 and a tap receiver, which are all slower at ss_hot, so the stand-in is the harsher case there. None of these MTBF figures reaches the years that a loss-of-reference path would normally be given, and the core's own tap lead at ss_hot has not been simulated.

### Return sweep at the crossings

`benches/blocks/run los_return CORNER`, schematic, on the netlists of commit d9ce6d7 (outside CI, about 4 minutes a run):

| Figure (los_return) | ss_cold | ff_hot_low | tt, passives high | tt, passives low |
|---|---|---|---|---|
| min_pulse_pct | 25.29, fails | 49.37 | 49.29 | 49.29 |
| shortest pulse at 250, 400 and 500 MHz (%) | 49.29, 25.29, 32.41 | 49.70, 49.47, 49.37 | 49.59, 49.40, 49.29 | 49.59, 49.40, 49.29 |
| decision, from the expiry gap | −49 to −52 ps | −33 to −39 ps | −30 to −36 ps | −30 to −36 ps |
| clear_lead_ps | −545.5 | 230.1 | 101.0 | 153.0 |
| los_min_width_periods | 2.09 | 2.04 | 2.07 | 2.07 |
| part_pulses | 0 | 0 | 0 | 0 |
| rates_crossed, gaps_run | 3, 18 | 3, 18 | 3, 18 | 3, 18 |

Only ss_cold cuts a pulse. The smallest clear leads elsewhere are at 500 MHz, where the stand-in's tap comes soonest after refc.

### Late timeout at ss_cold

The cut pulses at ss_cold come from the arbiter. At 1.71 V and −40 °C with ss devices, a returning edge that comes within a few picoseconds of the decision leaves hold_time and hold_edge balanced at 0.6 to 0.8 V, where the nfets and pfets of both NANDs are barely on, so the two sides part slowly. When the timeout wins from there, grant_time, los and the clear all come late, and the locked gate is cleared after the tap edge has opened it. The comparator plays no part. expired rises once and stays high until the timeout is served, and in a failing run grant_edge stays low until the counter holds los, so no late precharge runs.

We traced single runs of the bench's 400 MHz case at ss_cold with every arbiter node saved, at gaps the bisection had placed. The deck is the bench's netlist with the same step and expiry gap, kept outside the benches (build/det/trace_ss_cold). Times are from the returning refc edge at vdd/2, schematic, on the netlists of commit d9ce6d7.

| Gap from the expiry gap | −42.5 ps | −47.5 ps | −48.75 ps | −51.875 ps |
|---|---|---|---|---|
| winner | timeout | timeout | timeout | edge |
| expired rises | 42 ps | 48 ps | 49 ps | 52 ps |
| hold_time and hold_edge within 0.2 V of each other | never | 147 to 372 ps | 122 to 789 ps | 122 to 222 ps |
| hold_time and hold_edge 0.5 V apart | 197 ps | 472 ps | 864 ps | 447 ps |
| grant rises | 384 ps | 648 ps | 1031 ps | 754 ps (grant_edge) |
| los rises | 534 ps | 800 ps | 1185 ps | |
| reset_b falls | 610 ps | 876 ps | 1261 ps | |
| tap edge at the locked gate | 733 ps | 732 ps | 733 ps | 733 ps |
| shortest locked pulse | whole | 220 ps (8.8%) | 633 ps (25.3%) | whole |

The −48.75 ps run is the bench's 25.29%. Its balance ends when edge3 falls, 785 ps after refc, and the edge side is left with the held request alone, which tips the arbiter to the timeout. A further nine bisections of the same window (build/det/bisect) reached the decision at −49.147 ps, where the timeout was granted 1371 ps after refc, reset_b fell at 1605 ps and the locked pulse was cut to 20.8%. Below about 0.1 ps from the decision the runs gave identical times, as on the arbiter bench's plateau.

What moves the pulse, from these runs:

| Part | At ss_cold | Reference |
|---|---|---|
| Arbiter resolution | τ of about 180 to 210 ps. On the edge side grant_edge came 917, 1113, 1237 and 1385 ps after refc at 1.17, 0.39, 0.19 and 0.09 ps from the decision. | τ is 52 ps at tt, 65 ps at ss_hot and 35 ps at ff_cold (arbiter bench) |
| Clear path after the arbiter parts | About 400 ps: grant_time 165 to 190 ps later, because its pull-up comes through hold_edge, which XMPB3 alone charges, then los about 150 ps and reset_b 76 ps later | Undisturbed, los comes 0.23 ns after expired (detector bench at ss_cold) |
| Gate's reference delay | ref_late comes 1126 ps after refc, so in bypass a clear up to 135 ps after ref_late still swallowed the whole pulse, and no bypass pulse was cut | |
| Tap lead at the locked gate | 733 ps after refc at 400 MHz. At 500 MHz the stand-in is 62.5 ps earlier and cut a pulse to 32.4%, at 250 MHz it is 187.5 ps later and every pulse stayed whole | The stand-in trails the reference by T/8 + 0.58 ns at every corner |

The locked gate therefore sets the window. A timeout granted more than about 500 ps after the returning refc edge clears the locked gate after its tap edge. Between the −47.5 and −42.5 ps runs the grant moves by about 190 ps for each factor of e in the distance from the decision, so it passes 500 ps about 3.5 ps of gap past the decision. Any gap inside those 3.5 ps cuts a locked pulse, to any width from zero to a whole pulse depending on where the clear lands, and the bench's 25.29% is only where its five bisections stopped. With the returning edge at any phase and one loss of reference a second at 400 MHz, that is one cut pulse in about 1/(3.5 ps · 400 MHz · 1 s⁻¹) ≈ 710 s with the stand-in's tap lead.

#### Fixing it

A change inside the detector can narrow the window but not close it, because the arbiter has no bounded resolution time and the clear races the tap edge with only about 400 ps to spare at ss_cold. Every τ that is saved, by a faster arbiter at low supply and cold or a shorter clear path, narrows the window by a factor of e. For an MTBF of ten years at one loss a second, with a window T_w of the order of 100 ps, the spare time would have to be about 16 τ, about 3 ns at ss_cold, which no part of this path has.

We tried one detector change in a copy of the tree: nfet_01v8_lvt for the six nfets of the two arbiter NANDs, sizes unchanged. `benches/blocks/run los_return ss_cold` on it (schematic) moved the decision about 15 ps later and gave min_pulse_pct = 9.57 (500 MHz, clear lead −129 ps). At 400 MHz the bench's closest gap swallowed the pulse with a lead of −45 ps, but nine further bisections there cut locked pulses to 5.8, 10.0 and 17.7% within 1.2 ps of the decision, with the timeout granted 618 to 849 ps after refc. The lvt devices move the decision but leave the window, and the change was not kept.

The hazard goes away only if a late clear can never reach a gate in the middle of a pulse, which is a change to the output gate. One way is for los to close each gate on the next falling edge of its input, through the gate's own falling-edge enable flip-flops, instead of through their asynchronous reset. A late timeout then lets the pulse in flight end whole. Two cases change with it. A reference that stops low would pass one whole pulse after it returns before the gate closes, and whether the controller accepts that pulse is a question for the interface. A reference that stops high leaves the inputs high with no falling edge to come, so it still needs an asynchronous clear, which is safe only once the input has stayed high after los for longer than any half period (2 ns at 250 MHz). The change touches the output gate, its bench and the gates bench's stop cases, and it has not been tried.

A different gate change was tried in another copy of the tree, on the netlists of commit 84c3c37. Each NAND takes its clear from a latch of its own that is open only while that NAND's input is low, and the NAND sees its input two inverters later, so a clear that comes during a pulse waits for the pulse to end. For a reference that stops high, a res_high_po and a MIM capacitor force both latches to clear 2.6 to 4.2 ns after clear (output_gate bench at ff_cold and ss_hot). On it `benches/blocks/run los_return CORNER` gave 48.54% at ss_cold and 49.53, 48.04 and 49.51% at tt, ss_hot and ff_cold, and the gates bench at tt and 400 MHz 11.82 ns and 48.22% (schematic). The latch has a switch point of its own, though. In a scratch deck at ss_cold and 400 MHz with the clear bisected against the tap edge, a clear within about 0.45 ps of that point still cut the pulse or left a part pulse, against about 3.5 ps of gap before. Every output also comes about 85 ps later at tt and each gate takes 0.023 mW more. The output gate at the crossings, los_return at the other crossings, the gates bench at the other corners and rates, and the lock, line, spacing and agreement benches were not run on it, so it is not in the circuits.

### Backstop with the edge4 mask

With the retimed output gate, los no longer clears a running gate. It enters each gate as a synchronous disable that takes effect on the gate's own falling edges, so a reference that stops high leaves its gates open with their inputs high. The detector therefore has a second output, backstop, that the gates use to clear a path whose input is still high.

The backstop comes from a second timer. It has its own MIM capacitor, the same size as the first, and half the timer current (XMNT2 is half of XMNT at the same length). Both capacitors are precharged by the same charge_b, and a copy of the comparator with hysteresis compares the second ramp with the same vtrip. The second threshold is therefore crossed at about twice the timeout, and like the timeout it depends only on R·C, because the current and the trip point both come from the bias generator. We chose a second timer over a lower trip point because a trip near 0.5 V would need a comparator with a pfet input pair and would leave the mirror near the edge of saturation.

backstop is the AND of the tripped comparator, clk and edge4, a fourth slow inverter behind the edge chain. It is asserted only while refc stays high, and it falls as soon as refc falls, so a reference that returns from a stop high releases it half a period before the first returning rising edge. A reference that stops low trips the second comparator as well, but backstop stays low. The edge4 term keeps backstop low through the pulse of a returning rising edge, while that edge's precharge resets the comparator, so a gate should never see backstop rise while its input is high after a return. That fails after a stop high at 500 MHz at ss_hot and ss_cold, where edge4 outlasts the low phase (section Return sweep on the retimed gate).

| Device | Size (W/L in µm) | Why |
|---|---|---|
| XMNT2 | 2/2 | half of XMNT, so the second ramp is half as steep |
| XMPT2 | 4/0.15 | half of XMPT, precharges the second capacitor inside the edge pulse |
| XCT2 | 7.7 × 7.7 MIM | matches XCT |
| XMNW*, XMPW* | as XMNV*, XMPV* | comparator copy with 1 µA of hysteresis |
| XMNZ1 to XMNZ4 | 1/0.15, 2/0.15 pull-up at the output | three-input NAND and the driver for eight gate pins and their wire |

`benches/blocks/missing_edge_detector.spice` now holds each stop for 50 ns, past the backstop at every corner, and prints the backstop time from the last rising edge, its ratio to the timeout, its release after the returning falling edge, and the highest backstop level through a stop low and its return. backstop is loaded with 40 fF. Figures are from the schematic, `benches/blocks/run missing_edge_detector CORNER` on the netlists of commit bd7b2f4, with the element of the next section. The timeout at tt is 0.43 ns longer than with the NAND element (11.21 ns with the backstop alone, commit 521efc1). The cause was not traced.

| Figure (missing_edge_detector) | tt | ss_hot | ff_cold | ss_cold | ff_hot_low | tt_passive_high | tt_passive_low |
|---|---|---|---|---|---|---|---|
| timeout_ns | 11.64 | 15.94 | 8.48 | 14.89 | 9.76 | 14.22 | 9.35 |
| los_flag_ns | 11.93 | 16.33 | 8.71 | 15.27 | 10.03 | 14.51 | 9.64 |
| backstop_ns | 21.63 | 29.31 | 15.87 | 28.98 | 17.12 | 26.97 | 16.91 |
| backstop_ratio | 1.86 | 1.84 | 1.87 | 1.95 | 1.75 | 1.90 | 1.81 |
| backstop_release_ps | 226 | 292 | 186 | 282 | 212 | 226 | 226 |
| backstop_stop_low_peak_v | 0.0003 | 0.0003 | 0.0004 | 0.0003 | 0.0007 | 0.0003 | 0.0003 |
| los_width_periods | 2.13 | 2.17 | 2.10 | 2.17 | 2.12 | 2.13 | 2.13 |
| false_flags | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| power_mw (400 MHz) | 0.381 | 0.331 | 0.465 | 0.305 | 0.414 | 0.369 | 0.398 |
| CPU (s) | 74 | 79 | 75 | 76 | 77 | 76 | 77 |

The ratio drops from 1.95 at ss_cold to 1.75 at ff_hot_low. The cause has not been traced. At 125 °C junction and off-state currents on the two timer nodes are the likely cause, because the two ramps have unequal device areas on them. backstop comes 15.9 to 29.3 ns after the last edge, far more than the 40% of a 250 MHz period that the last pulse of a stop high needs.

### Mutual exclusion from the regenerative latch

At ss, 1.71 V and −40 °C the two cross-coupled NANDs balanced at 0.6 to 0.8 V and parted with a τ of 180 to 210 ps (section Late timeout at ss_cold). The element is now built from the latch of the regenerative flip-flop. Each side is an inverter of that latch (an nfet_01v8_lvt of 2/0.15 µm and a pfet_01v8_lvt of 2/0.35 µm), cross-coupled with the other side, and each side's request is its own foot, an nfet_01v8_lvt of 4/0.15 µm as the latch's shared tail. A minimum pfet on each request lifts a side once its request is gone, so with no request both sides sit high, as the NAND element did. The two grant inverters still take their pull-up from the other side, so neither grant rises while the sides are together, and each grant is buffered by two small inverters so that los and the precharge drive hang on the pair as a single small gate.

The edge request is now one NAND of pulse_b and the held request, edge_held_b. It is high from the start of the edge pulse until the held request is served, as the pulse and the held request were before. The decision now lies 105 to 180 ps before expired rises (arbiter bench), against 13 to 46 ps with the NAND element. Nothing downstream depends on that, because los is retimed in every gate.

### Return sweep on the retimed gate

`benches/blocks/los_return.spice` now runs the retimed gate with backstop wired, one gate in bypass and one locked on the tap stand-in, and four cases at each rate (250, 400 and 500 MHz):

| Case | Stop | Returns across | Decision |
|---|---|---|---|
| 1 | low | timeout | los rises past 0.3 V |
| 2 | high | timeout | los rises past 0.3 V |
| 3 | high | backstop | backstop rises past 0.3 V |
| 4 | low | backstop timer | the second comparator trips |

The gap runs from the last rising edge to the first returning rising edge at the source. A reference held high falls half a period before that edge. One probe a rate stops high and never returns, and times expired, the second comparator's trip and backstop. Each case then bisects its own window, three times for cases 1 and 4 and four times for cases 2 and 3, and a case whose bisection saw only one side of its decision fails the run. After a stop high the decisions at 500 MHz lay more than 300 ps below the expected gap at ss_hot and ss_cold, so the windows of cases 2 and 3 reach 1.3 and 0.7 ns back. The cause was not traced. In case 3 the run nearest the decision gives backstop a part pulse (0.72 V at tt and 250 MHz) while the tap and the gate's reference input are still high, which is the race the gate's backstop clear must survive.

The retiming flip-flops come out of the operating point enabled while los is set, so the gates pass and then drop a few pulses before they settle (a 31% gap at 250 MHz from the locked gate's first pulses, in the first run of this bench). Each output is therefore measured from just before its last rise ahead of the stop, and a gate that passed no pulse there fails the run. Five cycles run before the stop and three return. A los still high at the end of a run counts its width so far, which is a lower bound. The step is T/50.

`benches/blocks/run los_return CORNER`, schematic, commit 8ca8e1b, 45 transients a corner. A run that fails prints no figure, and the figures given for it are read from the per-gap lines of its log. ss_cold is the ss_hot corner at −40 °C, the point that the row los_return_pulse_cold reaches through `at`.

| Figure (los_return) | tt | ss_hot | ff_cold | ss_cold |
|---|---|---|---|---|
| min_pulse_pct | 49.61 | not printed, the run failed (43.86 in its log) | not printed, the run failed (49.50 in its log) | not printed, the run failed (48.07 in its log) |
| worst case | case 3, 500 MHz | case 3, 500 MHz | case 2, 400 MHz | case 2, 400 MHz |
| los_min_width_periods | 2.06 | 2.47 in its log | 2.61 in its log | 2.52 in its log |
| part_pulses | 0 | 0 in its log | 0 in its log | 0 in its log |
| decisions crossed | 12 of 12 | 11 of 12 (case 3, 500 MHz) | 11 of 12 (case 2, 250 MHz) | 11 of 12 (case 3, 500 MHz) |
| CPU (s) | 418 | 364 | 744 | 541 |

At tt every case keeps every pulse above 49.6% of a period, and in case 3 the runs nearest the decision put backstop part pulses of 0.54 and 1.11 V on both gates at 500 MHz without a part pulse at the outputs.

At ss_hot the run fails. In case 3 at 500 MHz backstop rose to 1.41 V in every run, also where the reference fell 0.6 ns before the second comparator tripped, and the pulse that followed was cut to 43.9%. This is most likely backstop rising on the first returning rising edge rather than during the stop. edge4 is clk delayed by four slow inverters, and if those take longer than the 1 ns low phase at 500 MHz, edge4 is still high when clk rises again, and backstop follows clk until the precharge resets the comparator. The same chain most likely moves case 2's decision at 500 MHz, since the edge pulse (clk AND edge3) needs edge3 to recover within the low phase. Neither was traced, and the detector was not changed. The mask has to come from something that cannot outlast half a period, for example a fast last inverter for edge4, so that the mask recovers whenever the edge pulse itself can, or an arm latch that the precharge sets and a falling clk clears. We tried the first in a copy of the tree (XMNE4 and XMPE4 at L = 0.15 µm, los_return at ss_hot and 500 MHz only): backstop on the returning rising edge fell from 1.41 V to 0.35 to 0.40 V and the shortest pulse rose to 49.6%, but that glitch still counts as a crossing at 0.3 V, so case 3 still did not cross. It was not kept.

At ss_cold the same case fails to cross at 500 MHz, with backstop part pulses up to 1.0 V, though no output pulse fell under 48.1%. At ff_cold every pulse stayed above 49.5%, but the decision of case 2 at 250 MHz lay above the top of its bracket, 20 ps before the expiry gap, so its bisection never saw los rise. Commit aea48b5 widens that bracket to 300 ps past the expiry gap, and on it ff_cold passes: min_pulse_pct 49.50 (case 2, 400 MHz), 12 of 12 decisions crossed, los_min_width_periods 2.05, part_pulses 0, 754 CPU s. tt, ss_hot and ss_cold have not been rerun on that commit.

The sweep costs 6 to 13 CPU minutes a corner on this shared host, above the 6 minutes we aimed for. ff_cold is the slowest, as in the other benches.
