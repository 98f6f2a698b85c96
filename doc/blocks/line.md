# Delay line, line bias, reference receiver and tap receivers

## Delay line

The line is eleven pseudo-differential stages, and the ten from stage 0 to stage 8 that drive taps are identical. Each side of a stage is a pseudo-NMOS inverter: a 1.48/0.3 nfet pull-down and a pfet_01v8_lvt 3/0.35 pull-up whose gate is pbias. A cross-coupled nfet pair (0.84/0.3, about half the pull-down) sits between the two outputs, as in "Delay-Locked Loop Offering a 112 GHz Phase Density for a Time-Interleaved Analog-to-Digital Converter", chapter 3 section 3.1.5 and chapter 4 sections 4.2 and 4.3. Each side feeds the opposite side of the next stage, so yp follows ap and the stage does not invert. Stages 0 to 8 drive taps 0 to 8. Stage 9 only loads tap 8, so it keeps a line stage's pull-downs and runs the rest at about half the current (Stage 9 at half current, below). A leading stage sits between the reference receiver and stage 0, so that stage 0 is driven by line edges as every other stage is. It is the same stage at half its widths, capacitors and wire, and its outputs carry half of the same dummy gates beside stage 0's full-size inputs (Half-size leading stage, below).

The eighteen pull-ups of stages 0 to 8 are 1:1 mirrors of one diode in line_bias. The leading stage's two are half-width copies and stage 9's two are full-width copies at twice the length, so the line's speed is set by a current rather than by a pfet's overdrive on vctrl. In the first line the tuning pfet sat on vctrl at low overdrive and a fixed pull-up followed vdd, and a band's delay at vmid spread 2.55 times over process, supply and temperature. With a fixed pull-up current the line's own delay hardly moves with process and temperature, so what is left is the spread of the current and of the capacitors.

The pull-downs and the cross-coupled pair are twice the minimum length and width. At minimum size their threshold spread moved single tap spacings by 11 and 14 ps sigma, where the plan's tap spacing budget allows 4.5 ps sigma a spacing (see Matching below). The larger devices load the tap nodes more, and line_bias gives the pull-ups about 1.5 times the current of the minimum-size line to keep the same speed.

Every tap node carries the next stage, one tap receiver, 10 fF of wire and two MIM capacitors that an nfet switches to vss on band0 and band1. The capacitors are 2.41 and 3.7 um squares (13.1 and 29.7 fF at tt). They are not binary. With binary steps the band delays step linearly, so the first step is the largest and the last the smallest. We size the second capacitor about 2.3 times the first, so that bands 1 and 2 step by the same ratio as bands 0 and 1 at the slow corners, and band 3 still reaches far enough at the fast ones. The steps are not the same at every corner. The kit's MIM model adds 0.15 ± 0.095 um to each side, which moves a small capacitor by about ±17% against ±12% for a large one, and the switch's junction in series with it moves the step further.

## Line bias

line_bias turns vctrl into the pull-up current. Two equal nfet_01v8_lvt followers (40/1) drive equal 40 kohm res_high_po resistors, one from vctrl and one from vtop, 24/36 of vdd from a divider of three equal units. A pfet mirror folds the vctrl follower's current onto the drain of the vtop follower, so the diode there carries the difference

I = (vtop − vctrl)/R,

in which the two thresholds cancel. An nfet mirror scales it by 12.25 into the pull-up diode XPB, the same 3/0.35 device as each pull-up. A higher vctrl lowers the current and lengthens the line, as the loop expects, and vctrl drives only the follower's gate.

At vmid the difference is 8/36 of vdd, so the current goes as vdd/R. The line's delay goes as I^-0.92 and, at a fixed current, as vdd^+0.65 (runs at tt on the minimum-size line with an ideal current in place of the bias, made outside the benches), so a current in proportion to vdd leaves it almost free of vdd, and the resistor's corner then sets most of the spread. res_high_po moves ±14% with its corner and +9% from −40 to 125 °C. The bias generator's spare amplifier current (ibias_amp, 10 uA at tt) is mirrored into the diode as a floor of 46 uA, about 30% of the pull-up current at vmid. It keeps the line running at the top of vctrl, where the converter's part goes to zero, and because it rises with temperature it takes out part of the resistor's temperature coefficient. ibias_amp is 7.3 uA at ss_cold and 14.3 uA at ff_hot_low (bias_generator bench).

vtop is filtered to vss by 200 kohm and 1 pF (a pole at 0.67 MHz), so supply ripple above the loop bandwidth does not move the reference while vctrl, held on the loop filter, does not move either. pbias has 0.5 pF to vdd, so the pull-up gates follow supply ripple, and with the diode's 1/gm this is the converter's dominant pole, 47 MHz from vctrl to pbias at tt (delay_line bench).

The followers need headroom at both ends of the pump's vctrl window (about 0.45 V to vdd − 0.6 V). At ss_cold the lvt follower on vctrl turns off near 0.5 V, which flattens the fast end of each band below vin_low but keeps the tuning monotonic. The pfet mirrors are lvt and wide, so the followers keep their drains above their sources at ss_cold. The pull-ups are 3 um wide so that, with the raised current, pbias stays high enough for the output mirror to stay in saturation at vin_low. With 2 um pull-ups the tuning compressed at ss_hot and the fast end there fell to 487 MHz.

| Block | Ports |
|---|---|
| delay_line | ip in t0p t0n ... t8p t8n pbias band0 band1 vdd vss |
| line_bias | vctrl ibias pbias vdd vss |
| reference_receiver | ref refc ip in vdd vss |
| tap_receiver | inp inn out vdd vss |

In bietap_core, line_bias takes vctrl from the loop filter and ibias_amp from the bias generator.

## Reference receiver and tap receiver

The reference receiver squares the 50 ohm reference in one inverter, buffers it to refc, and splits it into ip and in through a three-inverter path and a pass-gate-plus-two-inverter path. A weak cross-coupled inverter pair ties the two paths together before the output inverters.

The taps swing from about 0.1 V to vdd, so the tap receiver needs no amplifier. Each side of the tap drives an inverter at twice minimum length (2.52/0.3 and 1.26/0.3). The taps rise slowly through the pull-up and fall fast through the pull-down, so one inverter switches late and the other early on every edge. A cross-coupled inverter pair between the two inverter outputs averages them, so each output edge is set by one rising and one falling side, the same for both edges. The first output drives the clock and the second an equal dummy driver. An earlier receiver used two self-biased amplifiers with minimum-size pairs and took about 450 ps from tap to clock, and its offsets alone spread the tap spacings by 31 ps sigma.

With `benches/blocks/run tap_receiver tt` (tap 4 of the present line in band 1 at vmid, every other tap with its own receiver, the receiver under test loaded with the core's flip-flop and NAND pins) the receiver gives 237 ps of delay (232 rising, 243 falling), +11.2 ps of duty distortion and 0.062 mW, against 453 ps, −7.6 ps and 0.078 mW for the amplifier receiver on the first line. The reference receiver's figures were measured with the first line and have not been run again: with `benches/blocks/run reference_receiver` at tt, ip to in skew 1.9 ps, duty distortion 9.8 ps on ip, 8.0 ps on in and 3.5 ps on refc, delay 198 ps to ip and 105 ps to refc, power 0.10 mW.

## Results

Every figure below is from the schematic with junction areas and estimated wire loads, made by the line bench at each corner and crossing on the line before it had its leading stage. The runs made since are under Leading stage at the end of these results.

    signoff sim signoff/bietap.toml line --corner CORNER
    CORNER=CORNER RUN_DIR=build/line/k-CORNER python3 benches/line/run

The second form was used for every row here, the crossings included, and runs/line_crossings.txt keeps what it printed. The bench drives the reference receiver from 50 ohm with 50 ps edges. It puts a tap receiver on every tap and loads every receiver output as bietap_core does, with the PFD, the guard, an output gate and the dummy flip-flop pins, and 10 fF of wire. vctrl sits on the loop filter and is tied through 1 ohm to one ladder tap of the bias generator (vin_low, vmid, vin_high), or to a point between two taps through a 10 Mohm divider. The band pins are driven through 1 kohm. Each tuning point runs at its own rate 1/D, to within 10%, and D is taken on the second reference edge, followed tap by tap.

The same bench measures the guard's window. It drives lock_guard through kit inverters with taps placed at kD/8 after c0, widens the pulses until a tap is high for half a period, and bisects D/T in five steps for each edge of the window at 250 and 500 MHz. Each band's rates are its inner range, [D(vin_high), D(vin_low)] in period, clipped to the rates at which D(vmid)/T lies inside that window, as the search sees them. f_low_mhz and f_high_mhz are the ends of the union, and overlap_pct the smallest overlap of adjacent bands as a share of the narrower one. window_margin_pct is, over every rate from 250 to 500 MHz in 1 MHz steps, the least distance of D(vmid)/T from the nearer edge of the window for the best band that holds the rate in its inner range, and window_margin_500mhz_pct the same at 500 MHz.

### Delay at the ladder taps (ps)

| Corner | band 0 vin_low | band 0 vmid | band 0 vin_high | band 1 vin_low | band 1 vmid | band 1 vin_high | band 2 vin_low | band 2 vmid | band 2 vin_high | band 3 vin_low | band 3 vmid | band 3 vin_high |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1688 | 2138 | 3180 | 2224 | 2823 | 4214 | 3006 | 3824 | 5718 | 3552 | 4513 | 6759 |
| ss_hot | 1934 | 2375 | 3345 | 2658 | 3276 | 4626 | 3654 | 4508 | 6390 | 4387 | 5438 | 7696 |
| ff_cold | 1464 | 1863 | 2798 | 1843 | 2357 | 3544 | 2437 | 3117 | 4718 | 2818 | 3617 | 5468 |
| ss_cold | 1919 | 2452 | 3762 | 2690 | 3444 | 5329 | 3733 | 4798 | 7440 | 4511 | 5808 | 8998 |
| ff_hot_low | 1542 | 1880 | 2504 | 1924 | 2352 | 3136 | 2517 | 3084 | 4129 | 2904 | 3556 | 4774 |
| tt_passive_high | 1862 | 2367 | 3522 | 2596 | 3304 | 4940 | 3585 | 4586 | 6882 | 4328 | 5540 | 8334 |
| tt_passive_low | 1502 | 1885 | 2784 | 1881 | 2367 | 3508 | 2474 | 3112 | 4633 | 2856 | 3602 | 5371 |

### D(vmid), band steps and spread

| Corner | band 0 | band 1 | band 2 | band 3 | 1/0 | 2/1 | 3/2 |
|---|---|---|---|---|---|---|---|
| tt | 2138 | 2823 | 3824 | 4513 | 1.320 | 1.355 | 1.180 |
| ss_hot | 2375 | 3276 | 4508 | 5438 | 1.379 | 1.376 | 1.206 |
| ff_cold | 1863 | 2357 | 3117 | 3617 | 1.266 | 1.322 | 1.160 |
| ss_cold | 2452 | 3444 | 4798 | 5808 | 1.405 | 1.393 | 1.211 |
| ff_hot_low | 1880 | 2352 | 3084 | 3556 | 1.251 | 1.311 | 1.153 |
| tt_passive_high | 2367 | 3304 | 4586 | 5540 | 1.396 | 1.388 | 1.208 |
| tt_passive_low | 1885 | 2367 | 3112 | 3602 | 1.256 | 1.315 | 1.157 |

| Spread of D(vmid) | band 0 | band 1 | band 2 | band 3 |
|---|---|---|---|---|
| five points (tt, ss_hot, ff_cold, ss_cold, ff_hot_low) | 1.316 | 1.465 | 1.556 | 1.633 |
| seven points | 1.316 | 1.465 | 1.556 | 1.633 |

The spread of band 0 is close to the resistor's own corner spread (1.26 times between tt_passive_high and tt_passive_low at 25 °C). The higher bands add the MIM's spread. Band 3 is over the plan's 1.6 and under its 1.8 (`benches/line/spread` on the seven runs).

### Coverage as the search sees it

| Corner | guard window 250 | guard window 500 | f_low_mhz | f_high_mhz | overlap_pct | window_margin_pct | window_margin_500mhz_pct |
|---|---|---|---|---|---|---|---|
| tt | 0.806 to 1.327 | 0.806 to 1.327 | 179 | 593 | 38.6 | 10.3 | 24.1 |
| ss_hot | 0.806 to 1.342 | 0.794 to 1.342 | 148 | 517 | 29.0 | 10.2 | 13.0 |
| ff_cold | 0.806 to 1.327 | 0.806 to 1.327 | 223 | 683 | 45.0 | 11.7 | 15.5 |
| ss_cold | 0.781 to 1.327 | 0.781 to 1.311 | 135 | 521 | 36.6 | 6.9 | 6.9 |
| ff_hot_low | 0.806 to 1.342 | 0.806 to 1.342 | 227 | 649 | 40.1 | 10.3 | 16.6 |
| tt_passive_high | 0.806 to 1.327 | 0.806 to 1.327 | 146 | 537 | 31.6 | 8.6 | 12.1 |
| tt_passive_low | 0.806 to 1.327 | 0.806 to 1.327 | 224 | 666 | 43.8 | 11.7 | 16.9 |

| Corner | band 0 (MHz) | band 1 (MHz) | band 2 (MHz) | band 3 (MHz) | overlaps 0-1, 1-2, 2-3 (%) |
|---|---|---|---|---|---|
| tt | 377 to 593 | 286 to 450 | 211 to 333 | 179 to 282 | 44 39 69 |
| ss_hot | 338 to 517 | 246 to 376 | 179 to 274 | 148 to 228 | 30 29 62 |
| ff_cold | 433 to 683 | 342 to 543 | 259 to 410 | 223 to 355 | 55 45 73 |
| ss_cold | 319 to 521 | 227 to 372 | 163 to 268 | 135 to 222 | 37 39 68 |
| ff_hot_low | 429 to 649 | 343 to 520 | 261 to 397 | 227 to 344 | 51 40 70 |
| tt_passive_high | 341 to 537 | 244 to 385 | 176 to 279 | 146 to 231 | 32 34 65 |
| tt_passive_low | 428 to 666 | 341 to 532 | 259 to 404 | 224 to 350 | 54 44 72 |

Every point covers 250 to 500 MHz with at least 29% of overlap (ss_hot, bands 0 and 1 and bands 1 and 2). The margin at 500 MHz is 6.9 to 24%, the least at ss_cold, where band 0 at vmid reads 1.226 T at 500 MHz against a window edge of 1.311. Away from 500 MHz the margin drops to 8.6% at tt_passive_high, where bands hand over. The 10% that the plan keeps at each edge of the window is met at tt, ss_hot, ff_cold, ff_hot_low and tt_passive_low (10.2 to 11.7%), and missed at ss_cold and tt_passive_high.

### Lock point, gain, power and supply

At fref (400 MHz) the bench fits ln D through the three ladder points of every band that holds the rate, and runs that band at vlock ± 20 mV on the divider for Kdl. The band is the one the logic's search settles in: from band 1 it walks to the next slower band while D(vmid)/T reads below the guard's measured window at fref and to the next faster one while it reads above. A band that reads inside the window but whose inner range does not hold T is left as the logic leaves it on the monitor's reading, towards the faster band where T is under D(vin_low). At ss_hot that happens to band 1 at 400 MHz on the bench's own window (top 1.342, band 1 at D/T 1.31), while the core's guard reads band 1 above there (lock and spacing benches), and band 0 is taken either way. Power is over one period at the lock point, the line and line_bias each on its own source. The supply figure is the shift of tap 2 for a static step of ±25 mV on every supply but the bias generator's, so vctrl stays where the loop filter would hold it. It includes vtop following the step, which the 0.67 MHz filter removes for ripple.

| Corner | lock_band | vctrl_lock_mv | Kdl band 0 (ps/V) | band 1 | band 2 | band 3 | line_power_mw | line_bias_power_mw | supply_ps_per_mv | cpu_s |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1 | 693 | 3842 | 2423 |  |  | 4.71 | 0.426 | -0.71 | 433 |
| ss_hot | 0 | 802 | 2928 |  |  |  | 3.20 | 0.300 | -0.85 | 339 |
| ff_cold | 1 | 885 |  | 3036 | 2120 |  | 5.06 | 0.449 | -0.82 | 1127 |
| ss_cold | 0 | 774 | 3596 |  |  |  | 3.26 | 0.296 | -1.05 | 469 |
| ff_hot_low | 1 | 817 |  | 2811 |  |  | 4.03 | 0.380 | -0.69 | 441 |
| tt_passive_high | 0 | 842 | 3300 |  |  |  | 3.60 | 0.320 | -0.89 | 424 |
| tt_passive_low | 1 | 842 |  | 3266 | 1720 |  | 4.49 | 0.421 | -0.88 | 441 |

The line takes 4.71 mW at the tt lock point (band 1 at vctrl 0.69 V, below vmid, where the pull-up current is higher) and line_bias 0.43 mW, against the 3.0 mW that the plan's power budget gives the line. The matched sizes load every tap node more, and the line needs about 1.5 times the current of the minimum-size line for the same speed. That is the cost of the tap spacing row. The whole core's power at tt is the lock bench's figure below.

The loop filter is 0.34 pF (a 12.9 um MIM square), sized as C = Kdl·Icp·fref/(2π·10 MHz) with Kdl = 2.66 ns/V and Icp = 20 uA. The present line gives Kdl = 2.42 ns/V in band 1 at the tt lock point, for which the same formula asks 0.31 pF, and we have kept 0.34 pF. With the pump's current taken as twice the bias generator's ibias_cp at each corner (bias_generator bench, 14.6 uA at ss_cold to 28.6 uA at ff_hot_low) and the MIM's corner value of that capacitor, f_bw = Kdl·Icp·fref/(2π·C) comes to:

| Corner | Icp (uA) | C (pF) | f_bw of each band that holds 400 MHz (MHz) |
|---|---|---|---|
| tt | 20.0 | 0.341 | band 0 14.3, band 1 9.0 |
| ss_hot | 21.2 | 0.385 | band 0 10.3 |
| ff_cold | 20.5 | 0.299 | band 1 13.3, band 2 9.3 |
| ss_cold | 14.6 | 0.385 | band 0 8.7 |
| ff_hot_low | 28.6 | 0.299 | band 1 17.1 |
| tt_passive_high | 17.4 | 0.385 | band 0 9.5 |
| tt_passive_low | 23.8 | 0.299 | band 1 16.5, band 2 8.7 |

These are estimates from the line bench's Kdl, not the model's figure, which the specification's bandwidth row asks for.

### Tap map and guard reading at vmid

For every band at 250 and 500 MHz the bench counts the receiver outputs that swing rail to rail and rise in each of two periods, in a window that opens a period after the first edge would reach tap 8. A band that swallows the clock at one rate swallows it at every faster one, so the two ends of the rate range bound the map. The bench also reads the guard's q1 q2 q3 q5 q6 behind a leading 1 at the end of the run, and prints 0 where c0 itself does not toggle, since the guard is then not clocked and keeps whatever it held. Each cell lists bands 0 to 3, taps toggling and then the guard code.

| Corner | 250 MHz | 500 MHz |
|---|---|---|
| tt | 9 9 9 9 / 100000 100001 100011 100011 | 9 9 9 8 / 100011 100110 100100 101101 |
| ss_hot | 9 9 9 9 / 100000 100011 100011 100110 | 9 9 5 1 / 100011 100110 101100 100000 |
| ff_cold | 9 9 9 9 / 100000 100000 100001 100011 | 9 9 9 9 / 100011 100011 100110 100100 |
| ss_cold | 9 9 9 9 / 100000 100011 100011 100110 | 9 9 4 2 / 100011 100100 101111 100000 |
| ff_hot_low | 9 9 9 9 / 100000 100000 100001 100011 | 9 9 9 9 / 100011 100011 100110 100100 |
| tt_passive_high | 9 9 9 9 / 100000 100011 100011 100110 | 9 9 9 2 / 100011 100100 101101 100000 |
| tt_passive_low | 9 9 9 9 / 100000 100000 100011 100011 | 9 9 9 9 / 100011 100011 100110 100100 |

Where a slow band swallows the clock the guard does not always read above. At ss_hot and ss_cold, band 3 at 500 MHz toggles only one or two taps and the guard reads below (100000), while band 2 toggles four or five taps and reads above. A search that starts in band 0 at 500 MHz reads window there and never meets these cases, but a search started in band 3 at 500 MHz at these corners would read below and end in cal_fail.

### Closed loop

On this line the closed loop on transistors locks at every corner. The figures below are from the CI run recorded in runs/ci.txt (commit e233664, schematic, 12.9, 12.6 and 20.4 CPU minutes). The lock bench picks the band at vmid as the search would, presets vctrl for at least T/8 of error and raises pd_en at the worst phase.

| Corner | Band | Preset error (ps) | locked | phase_error_ps | duty2_pct | power_mw |
|---|---|---|---|---|---|---|
| tt | 1 | 367 | 1 | 1.99 | 51.35 | 8.78 |
| ss_hot | 0 | 392 | 1 | 2.47 | 51.73 | 6.81 |
| ff_cold | 1 | 397 | 1 | 1.16 | 50.38 | 9.58 |

An earlier run, whose settling checks paused the closed run inside the PFD's pulses, gave 1.83 and 3.20 ps and 8.69 mW at tt and ss_hot (doc/design_notes.md).

The core's power at tt rose from 7.04 to 8.69 mW with the matched line (8.78 mW in the later run), still under the specification's 10 mW but over the plan's 7.2 mW design target. duty2_pct moved from 50.40 to 51.35%, about 24 ps, of which the new receiver's +11 ps is a part.

### Block bench

The line's block bench (`benches/blocks/run delay_line tt`, 2.8 CPU minutes) runs the same line with kit-cell receiver loads, every band at the ladder taps, and the lock point at fref_mhz found by interpolating ln D between the two taps around T. At tt it gives a pull-up current of 202, 155 and 99 uA at vin_low, vmid and vin_high, 47 MHz from vctrl to pbias, band 1 at vctrl 691 mV with Kdl 2.32 ns/V, 12.1 ps of line duty distortion from tap 0 to tap 8, and on tap 8's receiver +16.0 ps of duty distortion and 214 ps of delay. The line takes 4.72 mW there, line_bias 0.43 mW and each receiver 0.062 mW.

### Leading stage

The leading stage was added so that stage 0 is driven by line edges. Before it, stage 0 took the reference receiver's CMOS edges, and tap 0 crossed about 40 ps earlier against the point where its receiver switches than the other taps did. Without mismatch that and c0's pins put spacing 8 (out8 to the next out1) 4.25 ps long at tt, and the spacing bench then read every spacing within 0.83 ps of T/8 at tt, ss_hot and ff_cold (the tap spacing bench's page, Systematic spacings). The stage costs a tenth more line current, because it is loaded as every tap is.

The line and lock benches were run once at tt on commit 54b259b (schematic):

    signoff sim signoff/bietap.toml line --corner tt
    signoff sim signoff/bietap.toml lock --corner tt

| Figure at tt | Before (tables above, CI run for the lock bench) | With the leading stage |
|---|---|---|
| f_low_mhz to f_high_mhz | 179 to 593 | 181 to 596 |
| overlap_pct | 38.6 | 38.4 |
| window_margin_pct, window_margin_500mhz_pct | 10.3, 24.1 | 10.3, 25.5 |
| band 1 D(vmid) (ps) | 2823 | 2787 |
| vctrl_lock_mv, Kdl band 1 (ps/V) | 693, 2423 | 705, 2414 |
| line_power_mw, line_bias_power_mw | 4.71, 0.426 | 5.13, 0.422 |
| supply_ps_per_mv | −0.71 | −0.87 |
| lock: locked, phase_error_ps | 1, 1.99 | 1, 0.10 |
| lock: duty2_pct | 51.35 | 51.35 |
| lock: power_mw | 8.78 | 9.50 |
| CPU (line, lock) | 433 s, 12.9 min | 229 s, 4.6 min |

The line bench was also run at ss_hot (`signoff sim signoff/bietap.toml line --corner ss_hot`, 134 CPU s) and at tt_passive_high (`CORNER=tt_passive_high RUN_DIR=build/xing/line-tt_passive_high python3 benches/line/run`, 146 CPU s) on commit 583cb41, whose circuits are those of 54b259b.

| Figure | ss_hot before | ss_hot with the leading stage | tt_passive_high before | tt_passive_high with the leading stage |
|---|---|---|---|---|
| f_low_mhz to f_high_mhz | 148 to 517 | 150 to 520 | 146 to 537 | 148 to 542 |
| overlap_pct | 29.0 | 28.3 | 31.6 | 31.6 |
| window_margin_pct, window_margin_500mhz_pct | 10.2, 13.0 | 10.2, 14.2 | 8.6, 12.1 | 8.8, 13.4 |
| lock band, vctrl_lock_mv | 0, 802 | 0, 811 | 0, 842 | 0, 850 |
| line_power_mw | 3.20 | 3.48 | 3.60 | 3.93 |
| supply_ps_per_mv | −0.85 | −1.01 | −0.89 | −0.90 |

The line bench's core loads are its own copy of the core's dummy pins, which does not yet carry the new gate 0 wiring and clock-buffer copies, so its figures include the leading stage but not the changed receiver loads. The lock bench runs bietap_core and includes both. A first run stopped at its measurement step because the lock measurement tool had not been built in the run's tree. Once it was built, a second run gave the figures above, and the tool on the first run's waveforms gave the same. The second run took 4.6 CPU minutes and the first 8.2 on a busier host. The supply figure grows because tap 2 now sits three stages behind the receiver instead of two.

The core takes 9.50 mW at tt in locked mode, 0.72 mW more than before, against the specification's 10 mW. About 0.42 mW of that is the leading stage (line_power_mw). The rest is gate 0 with its buffer and the eight copies of the guard's clock buffer, which now switch where gate 0 stood still before. Bypass mode was estimated at about 9.7 mW before, and with these additions it may exceed 10 mW. It has not been run.

The block bench was run at tt and at the four crossings on the same commit (`benches/blocks/run delay_line CORNER`, schematic).

| Corner | Lock band | vctrl_lock_mv | Kdl (ps/V) | Line duty, tap 0 to tap 8 (ps) | Tap 8 receiver duty (ps) | Receiver delay (ps) | line_power_mw | line_bias_power_mw | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1 | 683 | 2326 | 12.46 | 16.71 | 216.4 | 5.13 | 0.423 | 90 |
| ss_cold | 0 | 777 | 3445 | 28.37 | 9.95 | 263.3 | 3.47 | 0.288 | 119 |
| ff_hot_low | 1 | 818 | 2696 | 11.79 | 16.17 | 221.7 | 4.34 | 0.371 | 132 |
| tt_passive_high | 0 | 841 | 3240 | 24.51 | −6.79 | 238.9 | 3.88 | 0.314 | 102 |
| tt_passive_low | 1 | 841 | 3112 | 13.48 | 6.14 | 221.8 | 4.83 | 0.412 | 70 |

At tt the block bench read 12.1 ps of line duty, +16.0 ps on tap 8's receiver and 4.72 mW before the leading stage. The line's duty distortion from tap 0 to tap 8 is over its 20 ps share at ss_cold (28.4 ps) and tt_passive_high (24.5 ps), both in band 0. It was so before the leading stage too, with 29.5 and 24.9 ps on commit 3b1015a (the same command). There tap 8's receiver read +16.8 and +0.8 ps, against +10.0 and −6.8 ps now, so the receiver's duty moves by about 7 ps with the edges that reach it, which we have not traced.

### Half-size leading stage

The leading stage's own delay does not matter, because c0 is taken after stage 0. Only the shape of lp and ln at stage 0's inputs does, so the stage is delay_line_stage at half its widths, MIM capacitors, band switches and wire (delay_line_leading_stage), with half of the receiver stand-in on its outputs. Its pull-ups are 1.5/0.35 copies of the line_bias diode and carry 0.494 of a full pull-up's current at tt (a DC operating point with the drains at vdd/2). It has as many devices as a full stage, in the same order and under the same names, and the stand-in devices keep their places, so a mismatch sample draws the same values for the same devices as a full stage did.

Stage 0's inputs stay full size, so lp and ln are relatively heavier than a half copy of a tap node would be. Stage 0's pull-down gates alone give lp more nfet gate load than half of what a tap carries, so the stand-in's nfets are at the kit's minimum (0.42/0.15) and only its pfets are halved, and each output has 4 fF of wire rather than half of a tap's 10 fF, which takes back the overlap and Miller load of stage 0's inputs.

The leading stage bench drives the line at vmid in each band at that band's period (D(vmid) at tt) and gives the 20/80 times of lp, tap 0 and tap 1 and the level at which each pair's two sides cross on the rising front:

    benches/blocks/run leading_stage tt

On commit 2ca04b8 (schematic, about 15 CPU s) it gives the figures below. The n side of each pair reads within 2.2 ps of the p side.

| Band | lp rise (ps) | lp fall (ps) | t0p rise (ps) | t0p fall (ps) | t1p rise, fall (ps) | lp/ln crossing (mV) | tap 0 crossing (mV) |
|---|---|---|---|---|---|---|---|
| 0 | 225.2 | 122.0 | 258.1 | 169.6 | 254.3, 173.2 | 623 | 789 |
| 1 | 303.3 | 162.2 | 351.7 | 228.6 | 346.2, 231.9 | 623 | 798 |
| 2 | 414.9 | 219.2 | 479.3 | 311.3 | 471.2, 314.7 | 618 | 801 |
| 3 | 490.9 | 258.7 | 567.6 | 369.3 | 557.2, 372.1 | 617 | 802 |

lp does not rise and fall like tap 0. It rises 13 to 14% and falls 28 to 30% faster than t0p, and its two sides cross 165 to 185 mV lower, because the stage's pull-downs are driven by the receiver's rail-to-rail edges. The stage is sized to give the lp of a full leading stage (within 1.5 ps on the rise and 5.6 ps faster on the fall), not tap 0's, because an lp nearer tap 0's slowed tap 0 itself and doubled the line's own error at stage 1 (doc/design_notes.md).

### Where tap 0 stops

With the leading stage, stage 0 is driven by the leading stage's differential swing (up to about ±1.7 V, less at high vctrl in the slow bands) instead of the reference receiver's rail-to-rail edges. In a band too slow for the clock, stage 0's own swing then shrinks as every later stage's does, and tap 0 can stop. The leading stage itself keeps at least ±1.07 V of swing at every point of the tt run, so it is stage 0 that collapses, not the stage before it. Before the leading stage tap 0 never stopped, and tap 1 stopped first. With it, tap 0 stops at the points where tap 1 stopped before.

The stop map (`benches/line/stop_map`) runs the line bench's deck with vctrl held at ten points from vin_low to vout_high (the three inner taps, vout_high, and points between them), in every band, and lists for each point the receiver outputs that swing rail to rail and rise in each of two periods after at least 12 ns. MAP_RATES and MAP_BANDS restrict a run to some rates and bands. The table gives tap 0 and the number of taps toggling at 500 MHz at tt, on the circuits without the leading stage (the landed line) and with it (commit 3b91b02). Both are from the schematic, run by hand as `CORNER=tt MAP_RATES=500 benches/line/stop_map` from an exported copy of each tree (889 and 662 CPU s, the first with 250 MHz as well).

| vctrl (V) | Band 2 without | Band 2 with | Band 3 without | Band 3 with |
|---|---|---|---|---|
| 0.550 to 0.717 | 9 | 9 | 9 | 9 |
| 0.800 (vmid) | 9 | 9 | 7 | 5 |
| 0.863 | 9 | 9 | 4 | 3 |
| 0.925 | 8 | 7 | 3 | 2 |
| 0.988 | 4 | 3 | 1 | stopped |
| 1.050 (vin_high) | 3 | 1 | 1 | stopped |
| 1.100 | 1 | stopped | 1 | stopped |
| 1.150 (vout_high) | 1 | stopped | 1 | stopped |

Bands 0 and 1 toggle all nine taps at every point up to vout_high at tt and 500 MHz, except band 1 at 1.10 and 1.15 V (7 and 3 taps without the leading stage, 6 and 3 with it, tap 0 running in each). At 250 MHz and tt every tap toggles at every point without the leading stage. With it only band 0 and part of band 1 were run at 250 MHz, and every tap toggled there.

At the slow corners the stop comes much closer to vmid. With the leading stage, at 500 MHz (the same command with MAP_BANDS=2,3, 220, 271 and 574 CPU s at ss_hot, ss_cold and ff_cold), tap 0 stops at the points below. At ss_hot and ss_cold vmid is 0.760 V and vout_high 1.092 V, at ff_cold 0.840 and 1.207 V.

| Corner | Band 2, last point running | Band 2, first point stopped | Band 3, last point running | Band 3, first point stopped |
|---|---|---|---|---|
| tt | 1.050 V (1 tap) | 1.100 V | 0.925 V (2 taps) | 0.988 V |
| ss_hot | 0.879 V (1 tap) | 0.938 V | 0.760 V (1 tap) | 0.819 V |
| ss_cold | 0.879 V (2 taps) | 0.938 V | 0.760 V (1 tap) | 0.819 V |
| ff_cold | 1.207 V, vout_high (2 taps) | none | 1.155 V (1 tap) | 1.207 V, vout_high |

In band 3 at 500 MHz at ss_hot and ss_cold only c0 toggles at vmid, with tap 0's differential swing already lopsided (−1.38 to +0.29 V at ss_cold), and it stops 60 mV higher. Before the leading stage the line bench's map at vmid gave one toggling tap there at ss_hot and two at ss_cold, and the guard read below at both (table above), so this case was already on the search's wrong side (design review finding 22). Without the leading stage, tap 0 runs at every point up to vout_high in bands 2 and 3 at ss_hot and 500 MHz (the same command on the landed tree), alone from vmid up in band 3. ss_cold has not been mapped without it.

At tt tap 0 stops only above vmid in bands 2 and 3 at 500 MHz, where D is already far over the guard window (the model bench's tuning run reads its last point above the window before each stop). The search reads the guard with vctrl preset to vmid, where c0 runs in every band at tt, so it reads above there and leaves the band before the loop is closed. The model bench's tuning run therefore takes a c0 that stops below vout_high as a swallow when its last point read above the window, and gives no tuning point until c0 follows again, also into the next rate of the run. A c0 that stops where the last point read inside the window still fails the bench.

We tried a leading stage whose band switches stay off, so that it runs at band 0's speed in every band and drives stage 0 with a full swing. Without mismatch it put spacing 8 at 314.72 ps at tt, 2.22 ps over T/8 against the 1 ps of the systematic spacing row, because in band 1 stage 0's input edge is then faster than every other stage's (the tap spacing bench's page, Systematic spacings). The stop map of that line at tt and 500 MHz (bands 2 and 3, 340 CPU s) kept tap 0 running at every point up to vout_high, with the same tap counts as the line without a leading stage. The line keeps the leading stage as it was.

### Stage 9 at half current

Stage 9 only loads tap 8, so it is a stage of its own, delay_line_dummy_stage. Its pull-downs are a line stage's 1.48/0.3, since their gates are tap 8's load. The pair, the band capacitors and their switches, the wire loads and the receiver stand-in on its outputs are half of a line stage's. The pull-ups are pfet_01v8_lvt 3/0.7, which carry a little under half a line pull-up's current and keep its width. Each output edge couples charge onto pbias through its pull-up's gate-drain overlap, and pbias is shared by the whole line, so a narrower pull-up changes the ripple that every stage sees (1.5/0.35 pull-ups put spacing 3 0.15 to 0.26 ps shorter). The devices keep a line stage's names and order, so the mismatch samples draw as before.

Against a line stage's, the outputs swing from vdd to 0.05 V instead of 0.12 V, rise from 0.5 to 1.3 V about 12% slower and fall about 1.8 times faster, because the full pull-downs fight half the current into half the capacitance. In a deck of the line with its receivers at tt, vctrl at vmid and each band near its own rate, tap 8's receiver switched within 0.6 ps of where it did with a full stage 9 in every band. A stage 9 at a quarter of the current fell 2.4 times faster and put tap 8's clock 0.9 ps late.

### The line with both ends at half current

With the leading stage at half size and stage 9 at half current, the line takes 4.66 mW at tt near the lock point (split bench, doc/blocks/power.md), pbias carries eighteen pull-up gates of 3/0.35, two of 1.5/0.35 and two of 3/0.7, and the pole from vctrl to pbias stays at 46 MHz (delay_line block bench at tt). The spacing bench without mismatch (`signoff sim signoff/bietap.toml spacing_nominal --corner CORNER`, and `CORNER=CROSSING python3 benches/spacing/run` at the crossings) gives these rising spacings on the circuits of commit a9f0c0e (schematic):

| Spacing (ps) | tt | ss_hot | ff_cold | ss_cold | ff_hot_low | tt_passive_high | tt_passive_low |
|---|---|---|---|---|---|---|---|
| worst error against T/8 | 0.91 | 0.83 | 0.82 | 0.48 | 1.13 | 0.84 | 0.78 |

At ff, 1.71 V, 125 °C spacing 4 reads 311.37 ps, over the 1 ps of the systematic spacing row, where the full line ends gave 0.81 ps. Each half-current end alone gives 0.93 to 0.95 ps there, so it is the two together (signoff/pending, spacing_nominal_ff_hot_low). The lock bench locks at every corner and crossing, with the figures in README.md and runs/.

## Matching

The tap spacing row depends on how evenly the line and the receivers place their edges under mismatch. The spacing bench gives the figure (see the tap spacing bench's own page, which also records each attempt on the row). The spread of single spacings was first traced to its devices with a small deck of four line copies, each with its receivers, in which the kit's mismatch acted on one group of devices at a time. In short, the former tap receivers gave 31 ps sigma a spacing, the line's cross-coupled pair 14 ps, its pull-downs 11 ps and its pull-ups 5 ps, which led to the present receiver and the larger pull-downs and pair.

The same method on the whole core, with the present sizes, puts the line's pull-ups (3.7 ps rms a spacing) and cross-coupled pair (3.4 ps) and the receivers' input inverters (3.4 ps) ahead of the pull-downs, the receivers' pair and their drivers (1.5 to 1.7 ps each). The design notes keep both tables. Every one of the three large shares sits on a tap node. A pull-up at 5/0.5 instead of 3/0.35 adds about 7 fF to a tap node of about 35 fF in band 0, so it needs more current for the same fast end, and on the 20 samples it moved the spacings little (the spacing bench's page, attempt 3). The line keeps its 3/0.35 pull-ups.

## Open points

The guard-window margin is 6.9 to 11.7% over the seven points, short of the plan's 10% at ss_cold (6.9%, at 500 MHz in band 0) and tt_passive_high (8.6%, and 8.8% with the leading stage). ss_cold has not been run with the leading stage. Band 0 spreads 1.32 times over the corners, mostly the resistor's ±14%, and at 500 MHz its slowest point sits close to the top of the window, while band 3's fastest point must stay under 250 MHz at the bottom of it. A faster line would move the shortfall to ff_cold's low end.

The line takes 4.88 mW at the tt lock point with its leading stage and stage 9 at half current (block bench), over the plan's 3.0 mW for the line, because the matched sizes need about 1.5 times the current and the leading stage adds a tenth. The core is at 9.573 mW in locked mode at tt (lock bench) and 9.642 mW in bypass (split bench).

The 20-sample run of the tap spacing row misses in eight samples with the leading stage (worst 30.80 ps against 19, spacing bench on commit 54b259b) and missed in four before it (CI run recorded in runs/ci.txt), so the row is pending. The tap spacing bench's own page gives the causes and the three recorded attempts.

The extracted line will be slower, by a factor that the drawn line will give. Coverage is re-measured there with the same bench. ss_hot keeps only 3% beyond 500 MHz in band 0's inner range (517 MHz).

The supply figure of -0.69 to -1.05 ps of tap 2 per mV (−0.87 at tt with the leading stage, the other points not run again) is a static step. The stretch row on supply ripple needs a ripple run, which has not been made.

The line bench took 7.4, 6.0 and 19.4 CPU minutes at tt, ss_hot and ff_cold in the CI run recorded in runs/ci.txt, ff_cold's sharp edges cutting the time step, against the 3 minutes that the plan allots it. The map now runs at 250 and 500 MHz only. The core's receiver loads are most of the rest. They move D by 0.02% (runs at tt with and without them, made outside the benches), but the bench keeps them because the map reads the receiver outputs and the guard.

On tap 8 the receiver's duty distortion is +16.7 ps at tt (delay_line bench), over the plan's 15 ps for the tap receiver, and +11.2 ps on tap 4 (tap_receiver bench). The line's own duty distortion from tap 0 to tap 8 is 28.4 ps at ss_cold and 24.5 ps at tt_passive_high (delay_line bench), over its 20 ps share.

The design notes keep the failures met on the way, under the delay line.
