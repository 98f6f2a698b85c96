# Tap spacing bench

The spacing bench checks that the eight outputs are spread evenly over the period once the line has the delay it has in lock, with the kit's mismatch models drawn for each sample. It runs bietap_core itself with every block, so each receiver output carries exactly the pins it carries in the core (the PFD, guard and gate pins, their dummies and the 10 fF routes), and every output drives 100 fF. The figure is judged by the specification's tap_spacing row: the worst spacing error under 19 ps (6% of T/8) in every one of 20 fixed-seed mismatch samples at tt.

The same script runs as a second bench, spacing_nominal, without mismatch at every corner. It shows the systematic part of the spacings, which the equal loading of the taps is meant to remove, and the project's systematic_spacing row holds its worst rising-edge error to 1 ps.

## How the bench runs

The reference arrives through 50 ohm with 50 ps edges at the corner's fref_mhz (400 MHz), with its first edge a tenth of a period into the run. The logic pins are driven through 1 kohm as the logic holds them in lock with the pump frozen: en_tap high, en_ref low, pd_en low, hold high and inner low. Nothing drives vctrl. It is set with `.ic` on the loop filter node and stays there, because the pump is frozen and the preset gate is off.

A sample is one ngspice session in pipe mode, so the models and the core load once (about 9 CPU seconds). Runs that need another vctrl or band change the deck's parameters with `alterparam` and `reset`, which re-parses the deck in memory. The mismatch draws survive this: the spacings of samples 1 and 2 come out within 0.2 ps of the former bench, which started a new ngspice for every run.

The bench first picks the band as the logic does. From reset the logic presets vctrl to vmid, starts in band 1 and walks the bands on the lock guard's reading until one reads inside the window. The band run does the same with preset high: 3.2 periods at T/50 in one band (2.8 before the leading stage delayed the line by a stage), then the guard's five outputs are read as the logic decodes them (above when q1, q2 or q3 is set, window when q5 and q6 are). A band that reads below or above is followed by the next slower or faster band, and the bench fails when no band reads inside. The band run also gives D at vmid from its second front, which is settled to within about 7 ps and serves only as the start of the search.

The measured run is placed near lock from that one point. The line's pull-up current falls nearly linearly with vctrl and would reach zero close to 0.959 vdd, so 1/D is close to linear in vctrl and the first guess is

    vctrl = E - (E - vmid) * D(vmid) / T,  with E = 0.959 vdd

Over the 20 samples the point where the current would reach zero ran from 0.91 to 0.99 vdd, so the first run lands up to about 35 ps from T. For example, sample 1 reads D = 2720.3 ps at vmid = 801.6 mV, and the guess of 720.1 mV gives c8 − c0 = T + 4.6 ps.

The measured run is 5.3 periods at T/200 from its own operating point. The output gates open once los has cleared, and front 3 (counted from 0, launched 3.5 periods in) is the first whose outputs all come through, so its output cycle is the one measured: out1 to out8 and the next out1, then the falling edges up to out8's. The run is judged settled when c8 − c0 of that front is within 1.5 ps of the front before. All 20 samples settled, at 0.8 to 1.0 ps. A run that has not settled is repeated a period longer. vctrl must also start the run within 1 mV of the value asked for, or the bench fails. An operating point that fails every stepping method makes ngspice fall back to a transient op, which ignores the `.ic`, and that happens at ff_cold (below).

If c8 − c0 of the measured front is within 40 ps of T, the spacings are referred to D = T. Every stage delay scales with D as vctrl moves, so spacing k (out k to out k+1) gains (T − D) times stage k+1's share of D, taken from c0 to c8 of the same front, and spacing 8 loses what the other seven gain. Otherwise the next run goes to the secant on 1/D through the last two points. The referral was checked in nine samples that had a run 16 to 67 ps from T and another within 3 ps of it: every spacing came within 0.4 ps, and the worst within 0.2 ps.

| Sample | D − T of the run referred (ps) | D − T of the run near lock (ps) | Referred worst (ps) | Worst near lock, referred (ps) | Largest difference on one spacing (ps) |
|---|---|---|---|---|---|
| 1 | −15.98 | −0.15 | 10.20 | 10.29 | 0.26 |
| 2 | +66.82 | −0.21 | 18.37 | 18.28 | 0.37 |
| 7 | −20.71 | −0.53 | 17.61 | 17.62 | 0.40 |
| 8 | −39.50 | −2.59 | 15.14 | 14.97 | 0.19 |
| 10 | −27.17 | −1.00 | 11.31 | 11.36 | 0.22 |
| 12 | −23.12 | −1.00 | 21.86 | 21.66 | 0.20 |
| 13 | −25.58 | −1.68 | 16.67 | 16.86 | 0.23 |
| 19 | −35.76 | −2.21 | 18.51 | 18.53 | 0.11 |
| 20 | −25.76 | −0.28 | 10.35 | 10.42 | 0.27 |

Samples 1 and 2 come from the former bench's search runs, the others from the first 20-sample run, in which the bench still required 20 ps before referring and so ran a second time near lock.

T/200 is kept for the measured run. In 6-period runs of sample 1 at 718.16 mV, made by hand in one ngspice session, the spacings moved against T/200 by up to 0.5 ps at T/150, which cost only 11% less, by up to 3 ps at T/100 and by up to 10 ps at T/50. The former bench found T/200 within 0.25 ps of T/400. The band run only has to place D/T against the guard window, and T/50 moves D there by about 5 ps.

## Measurement

benches/spacing/measure.py takes the waveforms that ngspice writes with `wrdata`. An edge is a crossing of vdd/2, interpolated between samples, counted once the signal is 10% of vdd past vdd/2 and timed at its last pass before that.

| Figure | Definition |
|---|---|
| spacing_error_ps | The row's figure. The worst over the eight rising-edge spacings (out1 to out2, ..., out7 to out8 and out8 to the next out1) of \|spacing − T/8\|, referred to D = T. |
| worst_spacing | Index of that spacing, 1 for out1 to out2 and 8 for out8 to the next out1. |
| spacing1_ps to spacing8_ps | The eight referred spacings. |
| measured_spacing_error_ps | The same as spacing_error_ps before the referral. |
| line_error_ps, worst_line_stage | Worst \|spacing − T/8\| of stages 1 to 8 at the crossings of the two sides of taps 0 to 8, which is the line alone, scaled by T/D. Before the line had its leading stage, tap 0 was driven from the reference receiver's CMOS edges and stage 1 was left out here. |
| tap_clock_error_ps, worst_tap_clock_stage | The same for stages 1 to 8 at the tap receivers' outputs c0 to c8, which adds the receivers and their loads. |
| fall_spacing1_ps to fall_spacing8_ps | The eight falling-edge spacings, each the referred rising one plus the change of output high time from one tap to the next. |
| fall_error_ps, worst_fall_spacing | The same as spacing_error_ps on the falling edges, each falling spacing being the rising one plus the change of output high time from one tap to the next. |
| fall_rise_part_ps, fall_line_part_ps, fall_receiver_part_ps, fall_gate_part_ps, fall_buffer_part_ps | The worst falling spacing split into its rising spacing and the change of high time that the line (at the tap-node crossings), the tap receivers, the output gates and the output buffers each add. They sum to the signed falling error. |
| line_duty_spread_ps, receiver_duty_spread_ps, gate_duty_spread_ps, buffer_duty_spread_ps | Over taps 1 to 8, the spread of the high time that each of the same four adds. |
| duty2_pct | out2's high time over T, in percent. |
| band, vmid_delay_ps | The band taken and its D at vmid from the band run. |
| vctrl_mv, delay_error_ps, search_runs | vctrl of the measured run, its c8 − c0 − T before the referral, and the measured runs taken. |

The eight output spacings are followed as one chain. The cycle starts at the first out1 edge after c1 of the measured front, and each output's edge is the first after the previous output's, so the eight spacings add up to the cycle's length. The measurement fails, and the bench prints no figure, when the cycle is not one period long within T/8 (a lost edge), when the outputs stop before it is whole, when a tap has no whole pulse after its measured edge, and when a file or a column is missing or garbled.

## Systematic spacings

Without mismatch every spacing should be T/8, 312.5 ps at 400 MHz. On the circuits of commit 3b1015a spacing 8 (out8 to the next out1) read 316.75 ps at tt, while the other seven lay within 1.2 ps of T/8. The loop holds c8 − c0 to T and no output comes from tap 0, so whatever moves c0 against c1 to c8 lands mostly on spacing 8. Three things did that. Stage 0 was driven by the reference receiver's CMOS edges, where every other stage is driven by a line tap. Output gate 0, the dummy on c0, had en_tap, en_ref and its clear on vss, so its tap NAND never switched and c0 saw another pin than c1 to c8. And c0 carried the guard's clock-buffer input where c1 to c8 carried a flip-flop data pin, about 1.3 fF more.

The line now has a leading stage between the reference receiver and stage 0, loaded as every tap is (the line's own page). In bietap_core gate 0 is wired as gates 1 to 8 and drives an output buffer, and every receiver output carries both a guard data pin and the guard's clock-buffer input, real or a copy. Gate 0's buffer drives no pad. The same run at tt with 100 fF on that buffer's output, made on a copy of the tree with that one capacitor added, moved no spacing by more than 0.02 ps.

The table gives the figures before and after at the three corners (schematic). Before is `signoff sim signoff/bietap.toml spacing --corner CORNER --samples 0` on commit 3b1015a. Its falling spacings and duty were taken afterwards from the same runs' waveforms with the present measurement code, and its line_error_ps still leaves stage 1 out. After is `signoff sim signoff/bietap.toml spacing_nominal --corner CORNER` on commit 54b259b. The band run was lengthened afterwards (commit 583cb41, below), and tt gave the same figures on it to the last digit.

| Corner | Circuits | Rising spacings 1 to 8 (ps) | spacing_error_ps | line_error_ps | tap_clock_error_ps | CPU (s) |
|---|---|---|---|---|---|---|
| tt | before | 311.62, 312.64, 311.61, 311.31, 311.30, 312.98, 311.89, 316.75 | 4.25 (8) | 3.08 | 3.91 | 90 |
| tt | after | 312.99, 312.86, 311.67, 312.28, 312.46, 313.21, 312.07, 312.64 | 0.83 (3) | 1.46 | 0.62 | 85 |
| ss_hot | before | 311.19, 312.28, 311.44, 311.22, 312.01, 311.76, 311.88, 318.40 | 5.90 (8) | 4.09 | 5.38 | 113 |
| ss_hot | after | 312.78, 312.81, 311.89, 312.23, 312.99, 312.30, 312.32, 312.78 | 0.61 (3) | 2.11 | 0.95 | 149 |
| ff_cold | before | 312.38, 313.04, 311.88, 311.54, 312.34, 312.95, 312.18, 313.78 | 1.28 (8) | 1.12 | 1.01 | 113 |
| ff_cold | after | 312.80, 312.82, 311.82, 312.32, 312.64, 312.73, 312.15, 312.86 | 0.68 (3) | 0.75 | 0.59 | 169 |

| Corner | Circuits | Falling spacings 1 to 8 (ps) | fall_error_ps | line_duty_spread_ps | duty2_pct |
|---|---|---|---|---|---|
| tt | before | 311.38, 313.77, 313.11, 312.30, 312.83, 313.39, 313.19, 310.10 | 2.40 (8) | 7.19 | 51.42 |
| tt | after | 313.55, 314.04, 313.24, 313.16, 313.99, 313.82, 313.30, 305.07 | 7.43 (8) | 7.20 | 51.38 |
| ss_hot | before | 311.97, 314.36, 314.23, 313.52, 313.90, 314.21, 314.38, 303.60 | 8.90 (8) | 15.70 | 51.86 |
| ss_hot | after | 314.86, 314.60, 314.46, 314.41, 314.87, 314.83, 314.53, 297.54 | 14.96 (8) | 15.09 | 51.92 |
| ff_cold | before | 313.33, 313.80, 313.00, 312.66, 313.47, 313.65, 313.22, 306.93 | 5.57 (8) | 6.65 | 50.34 |
| ff_cold | after | 313.35, 314.08, 312.99, 312.78, 314.36, 313.65, 312.86, 306.07 | 6.43 (8) | 6.65 | 50.27 |

On those circuits every rising spacing lay within 0.83 ps of T/8, and spacing 8 within 0.36 ps, so the systematic_spacing row was met at the three corners. With the line's end stages at half current and the replica pins the worst is 0.91, 0.83 and 0.82 ps at tt, ss_hot and ff_cold (CI runs of a9f0c0e and ed115f3, runs/ci.txt holds the second), and 1.13 ps at ff, 1.71 V, 125 °C (runs/line_ends_crossings.txt, listed in signoff/pending). The worst is spacing 3 (out3 to out4) at every corner, 0.6 to 0.8 ps short, which we have not traced. At the tap-node crossings stage 1 reads 1.46 ps off at tt and 2.11 ps at ss_hot, while the same stage at the receivers' outputs stays within 0.95 ps. The leading stage's outputs carry the input gates of a receiver as a stand-in, not a whole receiver, which may account for it. This has not been checked.

On commit 3b91b02, which adds the retimed output gate, the detector's backstop and pulse_limit to these circuits, the same bench without mismatch (`CORNER=tt benches/spacing/run`, run by hand because the spacing_nominal bench's cell list there lacks regenerative_flop and pulse_limit, 82.5 CPU s) gave spacing 8 at 312.70 ps and the worst spacing 0.85 ps short (spacing 3).

A leading stage with its band switches held off was tried there so that tap 0 could not stop in a slow band (the line's page, Where tap 0 stops). The same run at tt gave spacings of 312.42, 312.65, 311.57, 311.89, 311.93, 312.97, 311.87 and 314.72 ps, so spacing 8 came out 2.22 ps long (140 CPU s). In band 1 that stage drives stage 0 with faster edges than any tap gives the next stage, which moves c0 against c1 to c8 as the receiver's CMOS edges did. It was not kept.

The falling edges do not meet 1 ps. Every stage of the line lengthens the high time a little (7.2 ps from tap 1 to tap 8 at tt, 15.1 ps at ss_hot), so falling spacings 1 to 7 each run about 1 ps long at tt and 2 ps at ss_hot, and spacing 8 gives it all back. The walk is the same before and after. The falling spacing 8 looked better before only because the rising spacing 8 was 4 to 6 ps long and hid part of it. Mending the walk needs a change to the line's stage, which this repair leaves as it is.

## Results at tt

With the leading stage and c0's pins corrected, the 20 samples of the tap_spacing row were run on commit 54b259b (schematic):

    signoff sim signoff/bietap.toml spacing --corner tt --samples 20 -j 1 --out build/after/samples20

| Sample | spacing_error_ps | Worst spacing | line_error_ps | tap_clock_error_ps | fall_error_ps | Worst falling spacing | duty2_pct | First run D − T (ps) | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|
| 1 | 9.32 | 1 | 7.00 | 9.05 | 24.22 | 8 | 52.69 | −27.69 | 104 |
| 2 | 15.63 | 6 | 4.17 | 11.32 | 14.98 | 7 | 50.98 | +10.03 | 104 |
| 3 | 20.24 | 3 | 17.77 | 21.32 | 31.31 | 8 | 51.08 | −4.11 | 79 |
| 4 | 12.91 | 6 | 13.00 | 17.04 | 13.21 | 1 | 51.60 | +12.50 | 80 |
| 5 | 22.01 | 7 | 10.50 | 15.63 | 49.65 | 8 | 51.97 | −7.01 | 100 |
| 6 | 19.98 | 6 | 5.44 | 7.71 | 22.29 | 2 | 50.08 | +3.39 | 89 |
| 7 | 15.39 | 6 | 10.07 | 14.87 | 13.60 | 8 | 49.35 | −30.31 | 79 |
| 8 | 14.97 | 8 | 6.26 | 14.47 | 31.89 | 8 | 51.91 | −38.19 | 78 |
| 9 | 13.09 | 2 | 7.48 | 8.09 | 16.75 | 8 | 49.32 | −23.20 | 76 |
| 10 | 20.26 | 3 | 11.78 | 17.82 | 30.20 | 8 | 51.52 | +4.84 | 68 |
| 11 | 13.50 | 7 | 9.78 | 11.72 | 24.41 | 3 | 51.71 | −11.16 | 66 |
| 12 | 12.52 | 7 | 5.78 | 12.77 | 26.76 | 6 | 49.68 | −4.55 | 62 |
| 13 | 25.52 | 3 | 12.78 | 22.97 | 20.31 | 8 | 50.50 | +1.49 | 77 |
| 14 | 5.51 | 7 | 8.05 | 7.36 | 18.06 | 8 | 51.72 | −21.06 | 82 |
| 15 | 10.53 | 4 | 6.22 | 6.49 | 21.30 | 8 | 50.50 | −11.21 | 68 |
| 16 | 21.16 | 6 | 12.34 | 15.59 | 22.93 | 8 | 52.00 | +12.38 | 64 |
| 17 | 16.86 | 1 | 10.12 | 18.26 | 14.75 | 2 | 50.29 | −6.43 | 71 |
| 18 | 24.06 | 5 | 11.47 | 17.24 | 19.87 | 1 | 54.05 | −0.69 | 65 |
| 19 | 30.80 | 7 | 13.39 | 20.22 | 13.55 | 1 | 51.33 | −35.46 | 67 |
| 20 | 10.44 | 4 | 7.73 | 10.12 | 74.89 | 8 | 51.67 | +0.32 | 53 |

The row misses in eight samples, the worst being sample 19 at 30.80 ps, and the 160 spacings spread with a sigma of 9.47 ps about T/8 (median of the worst 15.51 ps). fall_error_ps runs from 13.21 to 74.89 ps and duty2_pct from 49.32 to 54.05% (mean 51.20%). Every sample took one measured run, 52 to 104 CPU seconds a sample (1532 in all).

These samples do not draw the same values for the same devices as the runs below. Sample 1 reads D = 2819.9 ps at vmid here and 2722.9 ps on the circuits of commit 3b1015a (`signoff sim signoff/bietap.toml spacing --corner tt --samples 2`, which repeated the CI run's 21.11 and 17.08 ps), while without mismatch D at vmid moved by only 5 ps. The new devices sit early in the flattened netlist, and we take it that the draws are handed out in netlist order, so every device after the leading stage drew afresh. The two sets can therefore only be compared as a whole. Whether the rise of the sigma from 8.48 to 9.47 ps is more than two sets of draws differ by has not been tested. The repair was not meant to move the random part, which sits on the tap nodes, and a run of samples 1 to 4 alone (`--samples 4`) gave the same four figures.

### Before the leading stage

The 20 samples of the tap_spacing row on the circuits before the leading stage (attempt 1 below) are those of the CI run recorded in runs/ci.txt. The same command on the same circuits,

    signoff sim signoff/bietap.toml spacing --corner tt --samples 20 -j 3 --out build/spacing/a0

gave the same 20 figures (schematic). The table gives them in its second column. The other columns are from attempt 2 below, in which the output gate's tap NAND and the buffer's first inverter were twice as wide (`--out build/spacing/a2` on those circuits), and which was not adopted. Only device sizes changed between the two, so each sample draws the same normalised values for the same devices and the two compare like with like. Every sample of attempt 2 took one measured run, placed 33 ps below to 8 ps above T by the first guess.

| Sample | spacing_error_ps, attempt 1 | spacing_error_ps, attempt 2 | Worst spacing, attempt 2 | line_error_ps | tap_clock_error_ps | fall_error_ps | First run D − T (ps) |
|---|---|---|---|---|---|---|---|
| 1 | 21.11 | 16.27 | 3 | 11.42 | 11.07 | 21.56 | +3.96 |
| 2 | 17.08 | 15.80 | 8 | 13.66 | 14.85 | 74.13 | +6.18 |
| 3 | 13.10 | 14.22 | 2 | 6.33 | 15.39 | 25.75 | +6.82 |
| 4 | 16.66 | 15.33 | 4 | 11.81 | 13.80 | 82.50 | +2.08 |
| 5 | 6.28 | 7.49 | 2 | 2.42 | 6.75 | 8.01 | +7.43 |
| 6 | 10.05 | 7.72 | 5 | 5.35 | 6.33 | 24.12 | +8.08 |
| 7 | 23.02 | 19.88 | 3 | 14.29 | 16.80 | 10.92 | −18.15 |
| 8 | 15.01 | 14.73 | 4 | 8.47 | 13.25 | 16.74 | −32.98 |
| 9 | 12.53 | 15.28 | 4 | 10.32 | 17.28 | 43.26 | +0.66 |
| 10 | 19.47 | 15.76 | 4 | 8.49 | 9.34 | 13.80 | −21.66 |
| 11 | 9.89 | 10.09 | 1 | 7.77 | 12.16 | 17.49 | −2.38 |
| 12 | 16.60 | 18.73 | 3 | 8.61 | 19.60 | 39.20 | −18.48 |
| 13 | 17.52 | 16.50 | 2 | 13.54 | 17.47 | 11.93 | −17.92 |
| 14 | 10.17 | 8.64 | 7 | 9.20 | 10.76 | 32.05 | −9.42 |
| 15 | 15.73 | 11.35 | 2 | 14.49 | 11.78 | 27.69 | −4.18 |
| 16 | 18.15 | 15.65 | 5 | 4.83 | 12.14 | 17.23 | +5.06 |
| 17 | 7.72 | 5.68 | 6 | 9.34 | 7.01 | 39.05 | −1.13 |
| 18 | 11.87 | 8.35 | 2 | 10.91 | 6.73 | 15.86 | +7.74 |
| 19 | 20.40 | 22.90 | 8 | 10.41 | 19.06 | 12.02 | −29.77 |
| 20 | 8.77 | 11.56 | 1 | 16.60 | 12.40 | 31.48 | −21.99 |

On those circuits the row misses in four samples, 7, 19, 1 and 10, which read 23.02, 20.40, 21.11 and 19.47 ps against 19 ps, and the 160 spacings spread with a sigma of 8.48 ps about T/8, against the plan's 4.5 ps. Attempt 2 misses in samples 7 and 19 (19.88 and 22.90 ps), with 7.73 ps sigma.

The spacings were split by where each one gains its error, using the crossings of the tap nodes (the line), the receivers' outputs c1 to c8, the gate outputs and out1 to out8 of the same front. Over spacings 1 to 7 of the 20 samples before the leading stage, the line gives 5.62 ps sigma, the tap receivers 5.17 ps, the output gates 3.21 ps and the output buffers 3.20 ps (5.62, 5.22, 2.08 and 1.38 ps in attempt 2). In sample 19 of attempt 2 the worst spacing is out8 to the next out1, which takes the sum of the other seven errors, and tap_clock_error_ps reads 19.06 ps there, so most of it is already at the receivers' outputs. The receivers' share also holds part of the line's own mismatch, because a weak pull-up slows one side's rise and the receiver switches on each side's own threshold. doc/design_notes.md has the runs with mismatch on one group of devices at a time.

Without mismatch the bench takes band 0 at ss_hot, where band 1 reads above the window at vmid and band 0 inside it. At ff_cold band 1 reads inside the window at vmid (D = 2340 ps), so the measured run needs vctrl above vmid (903 mV). The first version of this bench lost vctrl there, because the operating point failed gmin and source stepping and ngspice's transient op dropped the .ic. The deck now leads the operating point with a .nodeset on vctrl beside the .ic. The tap_spacing row is judged at tt only, and the systematic spacings at every corner are given above.

Before the leading stage, the bench was run by hand without mismatch at the four crossings on the circuits of commit d9ce6d7 (`CORNER=CROSSING RUN_DIR=build/xing/spacing-CROSSING python3 benches/spacing/run`, schematic). The search took band 0 at ss_cold and tt_passive_high, where band 1 reads above the window, and band 1 at the other two. spacing_error_ps reads 0.80 ps at ss_cold, 4.68 at ff_hot_low, 3.02 at tt_passive_high and 4.38 at tt_passive_low, and fall_error_ps 20.13, 1.58, 12.34 and 2.70 ps, of which the line's duty walk gives 20.1 ps at ss_cold. A run took 2.0 to 4.1 CPU minutes, and at tt_passive_high the first measured run had not settled and was repeated a period longer.

With the leading stage the same runs were made on commit 54b259b, and at tt_passive_high on commit 583cb41, whose band run is 3.2 periods long. At 2.8 periods band 1 there read inside the window at vmid but its second front had not reached c8 by the end of the run, and the bench failed. Band 1 now reads D/T = 1.30 at vmid, just under the window's top, where it read above before. Its measured run sits at 523 mV, under vin_low, where the logic would move on to band 0 on the monitor's reading, so that row shows band 1 and not the band the loop would settle in.

| Crossing | Band | vctrl_mv | spacing_error_ps (worst) | spacing8_ps | fall_error_ps | duty2_pct | Before: spacing_error_ps, fall_error_ps | CPU (s) |
|---|---|---|---|---|---|---|---|---|
| ss_cold | 0 | 786.5 | 0.82 (3) | 313.07 | 19.73 | 51.53 | 0.80, 20.13 | 82 |
| ff_hot_low | 1 | 818.0 | 0.79 (3) | 312.52 | 6.01 | 51.17 | 4.68, 1.58 | 48 |
| tt_passive_high | 1 | 522.7 | 0.75 (3) | 312.73 | 7.22 | 51.54 | 3.02, 12.34 (band 0) | 59 |
| tt_passive_low | 1 | 857.4 | 0.92 (3) | 312.80 | 7.54 | 51.20 | 4.38, 2.70 | 49 |

Every rising spacing is within 0.92 ps of T/8 at the crossings too. The falling error is again the line's duty walk (20.1 ps from tap 1 to tap 8 at ss_cold).

The trimmed bench was compared with the former one, which measured 8 cycles of a 13.5-period run found by a search to within 2 ps of T, on the first two samples.

| Sample | Bench | spacing_error_ps | Spacings 1 to 8 (ps) | line_error_ps | tap_clock_error_ps | fall_error_ps |
|---|---|---|---|---|---|---|
| 1 | former | 10.40 | 315.92, 311.63, 308.81, 311.59, 320.20, 318.14, 311.60, 302.10 | 11.58 | 11.32 | 20.28 |
| 1 | trimmed | 10.30 | 315.91, 311.59, 308.81, 311.56, 320.32, 318.06, 311.66, 302.20 | 11.60 | 11.29 | 20.36 |
| 2 | former | 18.27 | 294.23, 316.77, 330.17, 314.00, 323.73, 315.86, 304.87, 300.37 | 13.55 | 15.52 | 70.31 |
| 2 | trimmed | 18.27 | 294.23, 316.63, 330.21, 314.00, 323.80, 315.83, 304.84, 300.56 | 13.58 | 15.49 | 71.03 |

The rising spacings agree within 0.2 ps and the row's figure within 0.1 ps. The falling figure moves by up to 0.7 ps, because the falling spacing 8 still creeps by about 0.1 ps a cycle over the former bench's 8 cycles.

## Attempts on the tap_spacing row

Each attempt was judged on the 20 samples of the row at tt with `signoff sim signoff/bietap.toml spacing --corner tt --samples 20` (schematic, run with -j 3, and -j 2 for attempt 3), then held against the lock bench at tt (`signoff sim signoff/bietap.toml lock --corner tt`) and the line bench (`signoff sim signoff/bietap.toml line --corner CORNER`). Attempts 2 and 3 change device sizes only, so their samples draw the same values as the circuits before them, scaled by each device's area. Sigma is over all 160 spacings, and the split by level over spacings 1 to 7.

| Attempt | Worst (ps) | Over 19 ps | Sigma a spacing (ps) | Line, receivers, gates, buffers (ps) | CPU a sample (s) | Lock power (mW), phase error (ps) at tt | Coverage at tt (MHz) |
|---|---|---|---|---|---|---|---|
| 1 | 23.02 | 4 | 8.48 | 5.62, 5.17, 3.21, 3.20 | 118 to 156 | 8.78, 1.99 | 178.7 to 592.5 |
| 2, not adopted | 22.90 | 2 | 7.73 | 5.62, 5.22, 2.08, 1.38 | 116 to 167 | 8.94, 0.48 | 178.5 to 592.5 |
| 3, not adopted | 20.16 | 1 | 7.38 | 5.55, 4.91, 2.07, 1.38 | 221 to 260 | 9.07, 0.24 | 189.3 to 613.5 |

**Attempt 1.** The tap receivers' self-biased amplifiers were replaced by inverters at twice minimum length, and the line's pull-downs and cross-coupled pair went to four times their area (1.48/0.3 and 0.84/0.3) with 53% more pull-up current and larger band capacitors. Samples 1 and 2 fell from 30.73 and 83.60 ps to 10.40 and 18.27 ps. The figures in the table are those of the CI run in runs/ci.txt, which the same command repeated exactly (build/spacing/a0).

**Attempt 2.** The tap NAND of the output gate (all six devices) and the output buffer's first inverter were made twice as wide. The gates' share fell from 3.21 to 2.08 ps and the buffers' from 3.20 to 1.38 ps, and the misses went from four to two. The worst sample hardly moved (22.90 against 23.02 ps), because in sample 19 the gate and buffer errors had partly cancelled the receivers' on out8 to out1. It was not adopted. The row still fails on the same worst figure, the buffer alone then distorts the duty by 8.6 to 12.1 ps at the three corners against 3.25 ps (its second stage's own imbalance into 100 fF is no longer masked), the tap pin grows from 6.8 to 10.2 fF, and the gates, los_return, model and agreement benches and the crossings were not run on it. The better path was to balance the buffer and correct c0's dummy gate together, then run all of them. c0's pins have since been corrected (Systematic spacings above), and the buffer has not been changed. The line bench at tt reads 178.5 to 592.5 MHz with 38.5% overlap. Without mismatch spacing 8 reads 5.08 ps at tt (4.23 before), 6.75 ps at ss_hot and 2.14 ps at ff_cold. A first version of this attempt also took the receivers' cross-coupled pair and drivers to twice minimum length at the same W/L. Over samples 1 to 4 that raised the receivers' share from 5.35 to 6.10 ps, so it was stopped after four samples and the receivers were kept as they were.

**Attempt 3.** On top of attempt 2, the line's pull-ups and the line_bias diode went from 3/0.35 to 5/0.5, which is 2.4 times the area at the same Vsg. The wider pull-up adds about 7 fF to each tap node, so line_bias gives 10% more current (output mirror 13.475 units, floor 51 uA), and the filter capacitor on pbias was cut to 0.33 pF, which keeps vctrl to pbias at 46.9 MHz (`benches/blocks/run delay_line tt`). The 20 samples read 5.95 to 20.16 ps with a median of 13.7 ps, and only sample 19 misses. The receivers' share fell from 5.22 to 4.91 ps and the line's from 5.62 to 5.55 ps. Coverage holds at every corner (ss_hot 158.5 to 535.0 MHz, ff_cold 233.8 to 707.9 MHz), but the faster line moves ff_cold's low end from 222.8 to 233.8 MHz and its guard-window margin from 11.7 to 6.9%, so the line loses margin it had at ff_cold. The row still fails, and the band capacitors would have to grow to win the ff_cold margin back, which has not been run. The change is therefore not adopted. Every sample took a second measured run, because the bench's first guess from the pull-up end at 0.959 vdd no longer fits this line, so a sample cost about 240 CPU seconds. Without mismatch the bench reads 3.83 ps at spacing 8 at ss_hot.

## Falling edges

The falling edges are not what the row judges, but they set each output's duty. Under mismatch they are spaced much less evenly than the rising edges. In the 20-sample run made before the detector gained its latch, which the figures of this section come from, fall_error_ps ran from 8.9 to 78.0 ps (median 21.2 ps), where it is 2.4 ps without mismatch, and the worst falling spacing was spacing 8 in 11 samples. Attempt 2 read 8.0 to 82.5 ps.

The split by level shows where the falling edges move. A falling spacing is the rising one plus the change of high time from one tap to the next, and the high time is built up along the path:

| Part of the path | Own high time, sigma over taps and samples (ps) | Part of the worst falling spacing, rms over samples (ps) |
|---|---|---|
| line, step per stage at the tap-node crossings | 9.1 | 24.8 |
| tap receivers | 6.0 | 12.0 |
| output gates | 2.5 | 3.4 |
| output buffers | 2.5 | 3.9 |
| the rising spacing itself | | 9.2 |

The line is the main cause. Each stage's rising crossing is set by its p side rising through its pull-up against the n side falling, and its falling crossing by the n side rising against the p side falling, so any mismatch between the two halves of a stage (pull-ups, pull-downs, cross-coupled pair) changes the high time at its output. Nothing in the line restores the duty, and the rising edges are the only ones the loop holds, so the high time walks from stage to stage by about 9 ps sigma a step. Between tap 1 and tap 8 it has spread by up to 62 ps, which the out8-to-out1 falling spacing takes whole. Sample 4 shows it most: 78.0 ps at spacing 8, of which the line gives 62.3 ps. The tap receivers come second, with up to 28 ps of spread between taps in one sample, and the gates and buffers add about 3 ps each. Over the 20 samples out2's duty lies between 50.06% and 53.46% (mean 51.38%), so one sample lies past the 53% that the tap2_duty row allows without mismatch.

## CPU

A sample took 82 to 112 CPU seconds at tt over the 20 samples (mean 100 seconds, 1.7 minutes), against 11 to 16 minutes for the former bench. A sample spends 6 to 9 seconds loading the core, 17 to 26 seconds on the band run, and 58 to 77 seconds on the measured run, of which about 7 are the deck's re-parse and the operating point. The measured run alone costs 13.6 CPU seconds a simulated period at T/200. The falling-edge figures need the run to go on from 4.7 to 5.12 periods, which is about 6 seconds a sample. The leading stage delays every output by a stage, and the run now goes on to 5.3 periods. Without mismatch the bench took 94 CPU seconds at tt and 168 at ss_hot, where the first measured run had moved by 1.54 ps from the front before and was run again a period longer. At ff_cold the band run alone took 80 to 86 CPU seconds and the failed measured run 173. A second measured run costs about 75 seconds wherever the first guess lands more than 40 ps from T or the line has not settled.

The CPU figures were taken on a host running seven to nine other ngspice processes beside the bench. With attempt 2's circuits and five to eight other processes, a sample took 116 to 167 CPU seconds at tt (mean 132).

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

The worst spacing is picked correctly with the larger error before and after the smaller, of either sign, and at the wrap. The referral is checked on a line with unequal stages and fixed output-path offsets, scaled 16 ps short of T and 67 ps beyond it, where it must give the spacings at T exactly, keep their sum and move nothing at T. The other tests cover the line delay of fronts beyond a period, fronts in order, a front that does not arrive, the guard's three readings and a missing guard pin, high times read tap after tap into the next cycle, falling spacings from rising ones and high times, the split of a falling spacing by level in both orders and at the wrap, the crossing of the two sides of a tap node, the line and receiver figures on a synthetic line, with a stage 1 error at tap 0 in both orders against a later one, a missing tap 0 column and a slow line scaled back, the band window, and a trapezoidal mean.

Deliberate faults were put one at a time into copies of measure.py and bench.py to check that the tests catch them. Of the 28 planted in the former measurement, 22 still apply and every one fails at least one test: T/4 for T/8, the subtraction reversed, rising and falling swapped, the worst index off by one, min for max, no absolute value, a wrong wrap, no hysteresis, the first pass through vdd/2 instead of the last, no period check, no settling check over the cycles, a plain sample mean, the wrong launch for the next front, the arrival time as the launch, the first cycle instead of the mean, the nearest band replaced by the fastest, an inclusive window, no finiteness check, the two sides of a tap node swapped, the line figure taken on the receivers' outputs, tap 0 kept in the line figure and its stages counted from 1, and a spacing dropped from a chain. The other six were in the settling and short-run helpers, which went with the former search. Thirteen more were planted in the new code: the referral's sign, its stage index, no balance on spacing 8, an equal share for every stage, the falling spacing's wrap and its rising part, the split taken cumulatively or reversed, the guard's window read from either pin and above read from q5, no check that a pulse is whole, high times not read tap after tap, and the line figure not scaled. Each fails at least one test, and `make spacing-test` passed all 49 tests. The band search in bench.py has since been changed to walk from band 1 as the logic does, with the guard's own readings where a bench has them. Five more faults were planted in copies of it: the walk's direction reversed, band 0 as the start, the guard's readings ignored, above decoded without q3, and an inclusive bottom of the window. Each fails at least one test, and `make spacing-test` then passed all 53 tests.

The bench's whole measurement (figures() in benches/spacing/run) is tested on a synthetic core whose equal stages lead gates and outputs with known offsets. Its outputs rise 0, 0, 4, 1, 0, −2, 0 and 0 ps late and out2 is high 6 ps longer than T/2 while its gate is not, so the rising spacings are off by 0, 4, −3, −1, −2, 2, 0 and 0 ps, the falling ones by 6, −2, −3, −1, −2, 2, 0 and 0 ps, and duty2_pct reads 50.24. The same figures must come out with the line 16 ps long, where the unreferred error reads 14 ps. A second case puts 9 ps on out1's and −5 ps on out3's high time, so out2's duty must stay at 50.00%. A missing gate column and a garbled sample on out2 must fail. duty() is also tested alone on known high times, with too few high times, an output outside 1 to 8, and a high time that is not a number, zero, negative or a whole period, each of which must fail. Seventeen faults were planted in copies of the new code: out2's duty read from the gate or from out1 or out3, the duty doubled or taken over T/2, each of its three checks removed, the falling spacings taken from the unreferred rising ones or from the line's high times, the rising spacings printed as the falling ones, the falling error taken on the rising spacings, the rising error replaced by the falling one, the spacings numbered from 0, tap 0 left out of the line figure, the line's chain started at c0, and the line figure not scaled. Each fails at least one test, and `make spacing-test` passes all 61 tests.

## Open points

The tap_spacing row is not met. With the leading stage eight samples read 19.98 to 30.80 ps against 19 ps, and single spacings spread by 9.47 ps sigma against the plan's 4.5 ps (8.48 ps and four misses before it, on other draws). The best of the three attempts, attempt 3, misses in one sample (20.16 ps). Passing all 20 samples with some margin needs about 6 ps sigma, which means taking about 40% of today's variance away. What is left sits mostly on the tap nodes: the line's pull-ups and cross-coupled pair and the receivers' input inverters. Every fF added there costs current for the same fast end, and the line already takes 5.1 mW against its 3.0 mW share, with 0.5 mW left under the specification's 10 mW at tt in locked mode. Attempt 3 shows the scale: on top of attempt 2, 2.4 times the pull-up area and 10% more current moved the sigma from 7.73 to 7.38 ps. The row is judged untrimmed, so the remedy has to come from the stage itself, for example one whose rising edge depends less on a single pull-up's threshold, and none has been designed.

The falling-edge spread is traced to the line's stage-to-stage duty walk and the receivers' duty, and it is not mended. Without mismatch falling spacing 8 reads 6.4 to 15.0 ps short of T/8 over the three corners, nearly all of it from the walk.
