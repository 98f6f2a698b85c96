# PFD, charge pump and loop filter

## Design

The PFD uses two kit flip-flops with D tied high. The one clocked by fb (c8) makes UP and the one clocked by ref (c0) makes DN. A kit NAND of the two outputs feeds a kit AND2 whose output is the flip-flops' RESET_B, so the reset delay is the two stages inside the AND2 and no extra buffer is needed. The AND2's second input is the retimed enable. en clears two kit flip-flops at once, and its rise passes both of them before it releases the reset, so the PFD starts on the second falling edge of c5 after en rises.

The two retiming flip-flops hang on one inverter on retime (c5), built from the same devices as a kit flip-flop's clock input (nfet 0.42/0.15, hvt pfet 0.64/0.15), and they are rising-edge flip-flops on its output. c5 therefore carries exactly one flip-flop clock pin, as every other receiver output does in the core, and the flip-flops still capture on the falling edge of c5.

Each flip-flop output is split into a true and a complement signal with matched timing. The true side goes through two inverters, and the complement side through a pass gate that stands in for the first inverter and then one inverter. The first inverter's PMOS and the pass gate's PMOS set the skew, which is within 3 ps on both edges at tt and opens to about 11 ps at ss_hot and ff_cold.

The charge pump is a current-steering design. A 20 uA PMOS source and a 20 uA NMOS sink run all the time and are steered either into vctrl or into a dump node. A replica amplifier in follower connection holds the dump node at vctrl, so steering does not share charge with vctrl. Both mirrors are long-channel units (L = 2 um) with low-voltage cascodes. The cascode bias comes from a res_high_po resistor in series with each reference diode, so the input branches need no extra current. The NMOS reference takes ibias (10 uA) directly, and one NMOS unit feeds the PMOS reference, so UP and DN come from the same current.

The switch drives are built so that the switch that turns on always takes the current before the other turns off. For the PMOS switches, two equal NORs drive inverters that fall fast and rise slowly, and for the NMOS switches, two equal NANDs drive inverters that rise fast and fall slowly. freeze forces both gates of each pair off and opens a separate PMOS and NMOS path into the dump node, so the currents keep flowing and vctrl sees no step when the freeze is released.

The PMOS threshold in this kit is about 1.0 V, so neither a PMOS nor an NMOS input pair alone follows vctrl over 0.45 to 1.15 V. The amplifier therefore has an NMOS-input half and a PMOS-input half, each a five-transistor stage with its own 10 uA tail, whose outputs are summed at the dump node. A 0.2 pF MIM capacitor holds the dump node while single-sided pulses steer current through it.

A small pulse limiter (pulse_limit) stops the pump when UP or DN has been high for longer than any pulse the PFD gives in normal operation. It matters when the reference stops, because the last c8 edge then sets UP and no c0 edge comes to clear it, and without the limiter the pump would drive vctrl up until los freezes it a whole timeout later (7 to 17 ns). The limiter's output long joins hold and los in a kit OR3 that drives the pump's freeze. We freeze the pump rather than reset the PFD, so a pulse longer than t_lim delivers the charge of t_lim and the detector's characteristic stays monotonic and saturating, never of the wrong sign. long falls once UP and DN are both low again.

Each input drives one minimum inverter, so UP and DN carry the same 1.6 fF. The timer is a NAND of the two inverted inputs whose pull-up runs through a res_high_po resistor (46 µm of the 0.35 µm cell) into a 6 µm × 6 µm MIM capacitor, and an inverter senses the ramp. That inverter is ratioed to trip low, near the NMOS threshold, which falls when hot and rises when slow and so works against the slow corners. With a trip at vdd/2 the spread from ff_cold to ss_hot was 2.09 to one, and with the low trip it is 1.85 to one. The NAND's pull-down is split into two stacks in opposite order, so either input alone hangs one inner node on the ramp and t_lim is the same from UP and from DN. We used an RC rather than a bias current into the capacitor, because every output of the bias generator is taken and the limiter then needs no bias branch of its own. A current from the bias generator would not have been tighter either, since that current is itself a voltage over a res_high_po.

t_lim must exceed the longest legitimate pulse at every corner and crossing. The largest phase error at a release inside the guard window is about 0.33T (1.33 ns at 250 MHz), and the PFD's reset overlap adds 150 to 500 ps, so 1.8 ns is the longest pulse the limiter must pass. It should also be short, so that little charge is left on vctrl when the reference stops. The resistor and the MIM move together in the kit's passive corners, so t_lim still spreads by 1.9 to one over the corners and crossings, and we sized it to 1.97 ns at ff_cold, the fastest point.

The loop filter is one MIM capacitor from vctrl to vss, sized from f_bw = Kdl·Icp·fref/(2π·C). With Kdl = 2.66 ns/V at the 400 MHz lock point (line bench, band 1 as the search picks it, tt) and Icp = 20 uA, 10 MHz needed 0.34 pF. The line re-sized for mismatch reads 2.42 ns/V there, which gives 9.0 MHz, so the capacitor was kept. The model bench's bandwidth figures at each corner are in doc/blocks/model.md. A transmission gate of lvt devices connects vctrl to vmid while preset is high, and the block makes its own inverted gate drive.

| Block | Ports |
|---|---|
| pfd | ref fb retime en up upb dn dnb vdd vss |
| charge_pump | up upb dn dnb freeze ibias vctrl vdd vss |
| loop_filter | vctrl vmid preset vdd vss |
| pulse_limit | up dn long vdd vss |

## Measured figures

Every figure below is from the schematic at 400 MHz, made with `benches/blocks/run NAME CORNER` at tt, ss_hot and ff_cold.

### Charge pump

The charge_pump bench gives the pump its ibias from a copy of the core's bias generator, holds its logic pins through 1 kOhm, forces vctrl with a source and sweeps it from vout_low to vout_high in steps of vdd/144, so the five ladder taps are sweep points. The same pump is swept five times: UP alone, DN alone, idle, frozen with UP asserted and frozen with DN asserted. Mismatch is 2(I_up − I_dn)/(I_up + I_dn). A margin is vds − vdsat of the device, the smallest over the sweep, so a positive margin means that the device stays in saturation over the whole window.

| Figure (charge_pump bench) | tt | ss_hot | ff_cold |
|---|---|---|---|
| I_up, I_dn at vout_low (uA) | 19.922, 19.935 | 21.074, 21.090 | 20.474, 20.486 |
| I_up, I_dn at vin_low (uA) | 19.921, 19.948 | 21.074, 21.117 | 20.474, 20.498 |
| I_up, I_dn at vmid (uA) | 19.921, 19.968 | 21.073, 21.141 | 20.473, 20.520 |
| I_up, I_dn at vin_high (uA) | 19.919, 19.974 | 21.070, 21.146 | 20.472, 20.528 |
| I_up, I_dn at vout_high (uA) | 19.918, 19.974 | 21.066, 21.147 | 20.470, 20.529 |
| Mismatch at vout_low, vin_low, vmid, vin_high, vout_high (%) | −0.07, −0.14, −0.24, −0.27, −0.28 | −0.08, −0.21, −0.32, −0.36, −0.38 | −0.06, −0.12, −0.23, −0.27, −0.29 |
| Worst mismatch, vin_low to vin_high (%) | 0.27 | 0.36 | 0.27 |
| Worst mismatch, vout_low to vout_high (%) | 0.28 | 0.38 | 0.29 |
| Dump tracking error when idle, inner and whole window (mV) | 5.8, 7.7 | 5.6, 7.5 | 5.9, 7.8 |
| Current into vctrl when frozen, UP or DN asserted (pA) | 0.93, 0.93 | 6.53, 6.53 | 1.01, 1.01 |
| ibias from the bias generator (uA) | 9.98 | 10.57 | 10.26 |
| ibias pin (mV) | 892 | 917 | 887 |
| Margin, source unit and cascode (mV) | 118, 157 | 143, 31 | 106, 248 |
| Margin, sink unit and cascode (mV) | 52, 156 | 51, 39 | 56, 228 |
| Margin, NMOS and PMOS reference units (mV) | 55, 123 | 57, 151 | 58, 110 |
| Margin, bias generator output (mV) | 750 | 602 | 865 |
| vctrl drift a cycle at vin_low, vmid, vin_high (mV) | 0.158, 0.002, −0.144 | 0.300, 0.203, −0.026 | 0.084, −0.243, −0.456 |
| UP excess at vin_low, vmid, vin_high (ps) | 2.69, 0.04, −2.45 | 5.09, 3.44, −0.45 | 1.43, −4.14, −7.75 |
| Dump swing during the vmid run (mV) | 3.1 | 6.0 | 7.2 |

Every locked vctrl lies between the inner thresholds (vin_low to vin_high), where the mismatch stays within 0.36% at every corner against the 2% that the static phase error budget allows. Every mirror unit, cascode and the bias generator's output device stays in saturation from vout_low to vout_high.

The last rows come from a second part of the same bench, in which three PFDs run at zero lead, each onto a pump and a filter preset to vin_low, vmid and vin_high. The drift of vctrl over 16 cycles is the net charge of the overlap pulses, and the UP excess converts it to ps at the filter's 0.34 pF and 20 uA. The tt run still converted with the first 0.54 pF filter, so its UP excess above is recomputed from its printed drift. At tt the drift points toward the middle of the window from both ends. At ss_hot the pump leans to UP (3.4 ps at vmid, 5.1 ps at vin_low) and at ff_cold to DN (4.1 ps at vmid, 7.7 ps at vin_high). Every point stays inside the 10 ps that the static phase error budget gives the pump and the overlap, with the least room at ff_cold near vin_high.

These figures are without device mismatch. With device mismatch the static phase error exceeds 30 ps in some samples.

### PFD

The pfd bench drives every flip-flop clock pin from its own two-inverter driver of tap receiver strength, and loads each output pair with a pump fed from its own bias generator.

| Figure (pfd bench) | tt | ss_hot | ff_cold |
|---|---|---|---|
| UP width, fb with ref (ps) | 330.2 | 462.4 | 242.4 |
| DN width, fb with ref (ps) | 333.5 | 466.4 | 245.5 |
| UP minus DN, fb with ref (ps) | −3.4 | −3.9 | −3.1 |
| UP minus DN, fb leads by 50 ps (ps) | 51.6 | 50.3 | 52.3 |
| UP minus DN, fb lags by 50 ps (ps) | −56.8 | −57.0 | −57.1 |
| UP and DN overlap at zero lead (ps) | 334 | 467 | 246 |
| Reset pulse, RESET_B low (ps) | 318 | 442 | 243 |
| up/upb skew, on and off (ps) | −2.9, 2.6 | −7.8, 10.8 | −10.0, −0.2 |
| dn/dnb skew, on and off (ps) | 0.3, −1.7 | −4.2, 5.4 | −7.0, −3.9 |
| t_en, capturing c5 fall to reset release (T) | 0.170 | 0.238 | 0.129 |
| en rise to first UP (T) | 2.16 | 2.25 | 2.11 |
| en fall to UP cleared (ps) | 540 | 734 | 393 |
| Largest UP or DN after the clear (mV) | 0.013 | 4.8 | 0.006 |
| PFD power (uW) | 165 | 151 | 181 |
| Pump power with its 10 uA bias (uW) | 189 | 189 | 198 |
| retime pin charge over a rising and a falling c5 edge (fF) | 1.331, 1.331 | 1.322, 1.323 | 1.356, 1.356 |
| dfrtp_1 clock pin, the same edges (fF) | 1.332, 1.331 | 1.323, 1.323 | 1.356, 1.356 |

The overlap stays inside its 150 to 500 ps window at all three corners, with 33 ps to spare at ss_hot. The worst inner mismatch times the overlap is 0.9 ps at tt, 1.7 ps at ss_hot and 0.7 ps at ff_cold. t_en lies well inside the 0.05T to 0.55T for which the retimed enable lands between the right c8 and c0 edges. The retime pin matches a flip-flop clock pin within 0.1% on both edges, so c5 carries the same load as the other receiver outputs.

### Pulse limiter

The pulse_limit bench drives up and dn as logic outputs (1 kΩ, 100 ps edges) and loads long with a kit OR3 input. Each input is held high alone for 6 ns, which gives t_lim (input rise to long rise) and the reset (input fall to long fall). Then four 1.8 ns UP pulses at 250 MHz must leave long low, and a long pulse 2.2 ns after them must take the full t_lim again. The input load is the charge drawn over the first rising edge, over vdd.

| Figure (pulse_limit bench) | tt | ss_hot | ff_cold | ss_cold | ff_hot_low | tt_passive_high | tt_passive_low |
|---|---|---|---|---|---|---|---|
| t_lim from UP and from DN (ns) | 2.696 | 3.628 | 1.966 | 3.724 | 2.223 | 3.353 | 2.116 |
| Reset, input fall to long fall (ps) | 425 | 557 | 321 | 593 | 375 | 416 | 429 |
| Highest long during the 1.8 ns pulses (mV) | 0.2 | 0.1 | 212 | 0.1 | 8.2 | 0.1 | 5.3 |
| t_lim right after those pulses (ns) | 2.696 | 3.628 | 1.966 | 3.724 | 2.223 | 3.353 | 2.116 |
| Input load, UP and DN (fF) | 1.61 | 1.61 | 1.63 | 1.49 | 1.70 | 1.61 | 1.61 |

These come from commit ef795dc with `benches/blocks/run pulse_limit CORNER` (schematic), about 3 CPU seconds a run. t_lim from DN agrees with t_lim from UP within 0.2 ps at every corner, and so do the input loads. At ff_cold long reaches 212 mV during the 1.8 ns pulses, short of the OR3's threshold, and the longest pulse the PFD gives there is shorter (1.33 ns and its 246 ps overlap). The model bench measures the same block with the pump and the OR3 (Loop model, section Parameter file), where the charge of a limited UP pulse is worth 2.17 ns of pump current at ff_cold, 3.94 ns at ss_hot and 3.93 ns at ss_cold, because the freeze also passes the OR3 and the pump's switch drive.

UP and DN each carry the limiter's 1.6 fF in the core, and their complements do not. A copy of the pfd bench with pulse_limit on each PFD's up and dn, run outside the project at tt on the circuits of commit ef795dc, shortened the UP and DN widths by 1.6 to 1.7 ps and the overlap by 1.7 ps, and moved the complement skews as below. A second pulse_limit on upb and dnb as a dummy brings the skews back within 2.5 ps of the bench without the limiter.

| Skew at tt (ps) | pfd bench | with pulse_limit on up and dn | with a second pulse_limit on upb and dnb |
|---|---|---|---|
| up/upb, on and off | −2.9, 2.6 | −9.9, −2.8 | −0.9, 4.9 |
| dn/dnb, on and off | 0.3, −1.7 | −6.9, −7.1 | 1.9, 0.8 |

The lock bench at tt (`signoff sim signoff/bietap.toml lock --corner tt`, schematic, run on a copy of the tree with the c0 dummy gate given its missing backstop pin) locked with phase_error_ps = 4.15 at commit 811bbed, against 1.36 on the same copy of the tree before the limiter (commit b1c6a3e), and 3.49 with the dummy limiter on upb and dnb. power_mw read 11.694, 11.645 and 11.762, over the 10 mW row in all three. In the run at 811bbed the copy had no built lock_measure, so its measurement step was run by hand on the bench's lock.data with the bench's own arguments. The limiter does not act in lock, where the pulses are some 330 ps long and long stays below 1 mV in the block bench's 1.8 ns pulses at tt. The move of the static phase error comes from its load, which is within the 30 ps row but takes about a quarter of the 10 ps that the pump and the overlap have in the budget. The dummy is not in the core.

### Reference receiver

The reference_receiver bench drives ref through 50 ohm with 50 ps edges and loads the receiver as the core does. ip and in drive the line on its own bias converter, fed from a bias generator at vmid in band 1. refc carries reference_enable, the missing-edge detector with its timer current and backstop, and the divider. The nine output gates hang on reference_enable's ref_b and no longer load refc. Every figure is taken on the second reference edge of an 8 ns run.

| Figure (`benches/blocks/run reference_receiver CORNER`, commit 9d4e11b, schematic) | tt | ss_hot | ff_cold | ss_cold | ff_hot_low | tt_passive_high | tt_passive_low |
|---|---|---|---|---|---|---|---|
| skew_ps (ip to in, worse edge) | 8.0 | 15.5 | 3.3 | 7.4 | 8.5 | 8.1 | 8.0 |
| duty_ip_ps | 16.0 | 18.8 | 11.1 | 30.3 | 9.2 | 16.0 | 15.9 |
| duty_in_ps | 1.6 | −10.0 | 5.5 | 19.2 | −6.5 | 1.6 | 1.6 |
| duty_refc_ps | −9.7 | 18.3 | −7.3 | −14.2 | 8.2 | 0.0 | 0.0 |
| delay_ip_ps, delay_refc_ps | 208, 162 | 281, 201 | 165, 135 | 265, 201 | 197, 160 | 208, 162 | 208, 162 |
| power_mw | 0.146 | 0.135 | 0.160 | 0.126 | 0.139 | 0.146 | 0.146 |
| CPU seconds (user and system, /usr/bin/time) | 102.4 | 102.5 | 109.0 | 93.9 | 103.6 | 111.2 | 109.6 |

The receiver's budget is 10 ps of skew and of duty distortion. ip misses it at every point but ff_hot_low, with 30.3 ps at ss_cold the worst, and the skew misses it at ss_hot (15.5 ps). ip and the skew read as they did at commit 4033f3c, within 0.2 ps, because the line that loads them has not changed. refc has lost the nine gates' reference pins, so it is 66 ps faster at tt (162 against 228 ps) and 74 ps at ss_hot, and the receiver takes 0.046 mW less at tt.

The refc figure depends on the detector's start. los is high from the operating point and clears on an early reference edge, and the refc pulse in which it clears reads shorter than the pulses around it. At tt it clears in the measured pulse, and at every other point in the next. A copy of the deck (not committed) run to 11 ns, with the duty measured on the second, third and fourth edges and los read at each refc edge, gives the settled refc duty on the fourth edge, after los has cleared at every point:

| Settled refc duty (fourth edge, copy of the bench, commit 9d4e11b, schematic) | tt | ss_hot | ff_cold | ss_cold | ff_hot_low | tt_passive_high | tt_passive_low |
|---|---|---|---|---|---|---|---|
| duty_refc_ps | 2.7 | 15.7 | −3.3 | −8.3 | 8.4 | 2.1 | 2.1 |
| delay_refc_ps | 150 | 187 | 124 | 186 | 147 | 150 | 150 |
| edge in whose high pulse los clears | 2 | 3 | 3 | 3 | 3 | 3 | 3 |
| duty_refc_ps in that pulse | −9.7 | 1.6 | −14.7 | −24.0 | −4.1 | −10.3 | −10.3 |
| duty_ip_ps, fourth edge | 16.0 | 18.8 | 11.2 | 30.3 | 9.2 | 16.0 | 15.9 |
| CPU seconds | 160.7 | 138.0 | 109.1 | 121.4 | 128.9 | 139.5 | 124.8 |

ip does not move with los (within 0.1 ps), and refc runs 11 to 15 ps faster once los is low. The settled refc duty is inside its 10 ps share at every point but ss_hot, where it reads 15.7 ps, against 41.2 ps with the gates on refc. At tt the bench's own figure (−9.7 ps) is the pulse in which los clears, 12 ps off the settled 2.7 ps. The receiver circuit has not been changed for any of this.

### Loop filter

The loop_filter bench presets the filter to vmid from an ideal source, then measures the capacitance from a 10 uA step and the preset from both rails.

| Figure (loop_filter bench) | tt | ss_hot | ff_cold |
|---|---|---|---|
| Capacitance from a 10 uA step (pF) | 0.343 | 0.388 | 0.301 |
| Preset to within 5 mV of vmid, from 0 V (ns) | 1.57 | 2.93 | 0.88 |
| Preset to within 5 mV of vmid, from vdd (ns) | 2.36 | 4.42 | 1.30 |

The capacitance follows the kit's MIM corners (cap high at ss_hot, low at ff_cold), so the loop bandwidth moves with it.

### Lock guard

The lock guard's figures at the three corners (setup and hold, codes at 0.7T, T and 1.5T, margins and pin charges) are kept with its description beside the output gate. Note that the guard's clock pin on c0 is 1.3 fF heavier than a data pin, so c0 is the one receiver output that is not loaded exactly like the others.

### Closed loop at the crossings

The closed loop's figures at the three corners are kept with the delay line. We also ran the lock bench at the four crossings on the circuits of commit d9ce6d7, outside signoff with `CORNER=CROSSING RUN_DIR=build/xing/lock-CROSSING python3 benches/lock/run`, and the loop locked at each of them (schematic). Every printed figure of these runs is kept with the recorded runs, in the record of the core benches at the crossings.

| Crossing | Band | Preset error (ps) | Stopped after release (periods) | locked | phase_error_ps | duty2_pct | power_mw | CPU (min) |
|---|---|---|---|---|---|---|---|---|
| ss_cold | 0 | 406 | 70 | 1 | 11.38 | 51.53 | 6.62 | 15.6 |
| ff_hot_low | 1 | 382 | 58 | 1 | 1.96 | 51.14 | 8.02 | 12.3 |
| tt_passive_high | 0 | 397 | 62 | 1 | 1.73 | 50.83 | 7.52 | 13.1 |
| tt_passive_low | 1 | 395 | 49 | 1 | 0.52 | 51.22 | 8.58 | 12.1 |

Every figure lies inside the limits that hold at the corners, and the power, which is judged at tt only, stays under 10 mW at both passive crossings. ss_cold stands out. The loop took 70 periods to settle there and came to rest 11.4 ps from lock, where the other crossings and corners settle within 2.5 ps. The charge_pump block bench puts 7.2 ps of offset on the PFD and pump at vmid at ss_cold, which is most of it. The rest was not traced.

## Open points

- The pump offset was trimmed at tt by the switch sizes and the skew of the complement outputs. It is not matched by construction. The PFD's complement skews open to about 11 ps at ss_hot and ff_cold, and the UP excess at vmid moves from 0.04 ps at tt to 3.4 ps at ss_hot and −4.1 ps at ff_cold.
- The replica amplifier cannot supply the full 20 uA net dump current, so with UP or DN held on alone the dump node leaves vctrl (in DC it runs to the rail). During lock only overlap pulses occur and the dump capacitor holds the node within the swing shown above. During acquisition, long one-sided pulses move the dump node and add some charge sharing at the next transfer.
- pulse_limit loads up and dn but not upb and dnb, which opens the complement skews by 5 to 7 ps at tt and moved the lock bench's phase error from 1.36 to 4.15 ps. A dummy limiter on the complements recovers part of it (3.49 ps).
- The loop filter's preset figures use an ideal vmid. The bias ladder's output impedance adds to these settling times.
- The ibias input of the pump sits near 0.89 V, which the bias generator's PMOS output tolerates with the margin shown above.
- The logic and clock inputs (ref, fb, retime, en, freeze, preset) and vmid carry no wire load here, since the block that drives each net carries it. The nets driven here (up, upb, dn, dnb, vctrl) carry theirs in the driving block, and the pump also loads its ibias net with 20 fF.
- At the crossings (runs/crossings.txt, `benches/blocks/run NAME CROSSING`) the pump's mismatch stays under 0.93% and its offset from the PFD drift runs under 9.4 ps, the worst at ff_hot_low near vin_high, and the PFD's overlap runs from 309 to 441 ps.

The design failures met on the way are kept in the design notes, under the PFD, charge pump and loop filter.
