# Loop model

The loop model is an event-driven C++ simulation of Bietap built around the control logic itself: rtl/bietap_control.sv is Verilated and compiled into it, so the logic's search, lock detection, modes and registers are the real ones. The model steps from one signal edge to the next rather than through time, and a 10 µs cold start runs in a few milliseconds. Every number it uses is measured on the blocks at the same corner by the `model` bench, a few minutes before the model runs, so the model follows the circuits as they change. `make -C model` builds it (it fails with a message when Verilator or rtl/bietap_control.sv is missing), and `make test` runs its unit tests with those of the lock measurement.

Two benches use it. `model` measures the blocks, writes the parameter file, runs the model and prints the specification's model rows. `agreement` makes only the measurements that a phase step reads, then runs bietap_core on the step and compares the two.

## How the model steps

Everything starts at a reference edge at the ref pin. The edge reaches refc after the receiver delay and c0 after the measured reference-to-c0 delay, which holds the reference receiver, stage 0 and a tap receiver. From c0 the edge walks the line one stage at a time, each stage taking D/8, with D read from the band's tuning table at the present rate and at the vctrl that the stage saw. In a steady state this puts tap k at kD/8 after c0. A stage reads vctrl at its own midpoint, a tap-receiver delay before ck plus D/16, so when a pump pulse lands while an edge is in flight, only the stages the edge has not yet passed see it. This matters on the transistors, where the receiver delay (about 0.5 ns) is longer than a stage.

The line's control now comes from the line bias block, so the line does not see vctrl directly. The model passes vctrl through a delay and two first-order lags fitted to the block's measured step response before the line tables are read. With the present block they are about 2.2 ns, 2.7 ns and 2.1 ns at tt, so a correction reaches the line about a cycle after the pump pulse that made it, and the loop's step response overshoots a little.

| Block | What the model does | Measured parameters |
|---|---|---|
| Line and receivers | D from the band's tuning table, a monotone cubic in vctrl through the table's points and linear in the period between the tables at 250, 400 and 500 MHz. A tap that the table marks as stuck stops the edge, and the taps beyond it sit at their measured level. | D, reference-to-c0 delay, tap-receiver delay and the map of taps that toggle, at every point of each table |
| Line bias | The line reads vctrl through a delay and two first-order lags | Static map of the line's control against vctrl, step response |
| PFD | UP is set by c8 and DN by c0, each its own clock-to-output time after the clock edge. Once both are set they clear at their own measured times after the later clock, and neither flip-flop takes a clock until the reset is released. | UP and DN clock-to-output, UP and DN clear, reset release |
| PFD enable | pd_en passes two flip-flops on falling c5 edges, and the reset releases t_en after the second. pd_en low clears UP and DN after the disable delay. | t_en, disable delay |
| Pump and filter | While UP or DN is on, vctrl moves at (I_up(v) - I_dn(v))/C. The pulse pair of a lead L then carries e(L)·I·L on top of a zero-lead pair, with e(L) the measured pulse efficiency, and the shortfall is taken out while UP and DN overlap. hold, los or the pulse limiter freezes it. | I_up and I_dn over vctrl, pulse charge at four leads, C on vctrl |
| Pulse limiter | long rises t_lim after UP or DN went high, if either is still high then, and falls t_reset after both are low. A pulse that starts again while long is high finds it still high. | t_lim as the charge of a limited UP pulse over the pump current, t_reset |
| Preset | vctrl relaxes to vmid with one time constant for each direction, fitted so that the measured start settles to within 10 mV in the measured time | vmid, settling from 0 V and from vdd |
| Guard | On each c0 rise, tap k reads high when its last rise before c0 + t_rise is later than its last fall before c0 + t_fall | t_rise and t_fall at 250 and 500 MHz |
| Monitor | Two comparators with the measured trip points on rising and falling vctrl, inner or outer set as the logic selects, read through the response time | Eight trip points, response time |
| Missing-edge detector | Each refc rise restarts the timer. A timeout decides los, which rises at the measured flag time after the last edge and falls after the measured number of returning edges. los freezes the pump and goes to the logic at once. backstop rises at its measured time after the last edge if refc is still high then, and a refc edge ends it. | Timeout, flag, release count and delay at 250, 400 and 500 MHz, backstop time at 250 and 400 MHz |
| Divider | clk_div8 rises on every eighth refc rise | Divider delay |
| Output gates | out = tap·qt + ref·qr. qt is en_tap and not los shifted through gate_edges stages on the tap's falling edges, and qr the same for en_ref on refc, so a path opens and closes only while its input is low. backstop clears both stages of each path whose input is high when the clear arrives. | Tap to out, refc to out, backstop to out, gate_edges |
| Logic | bietap_control, clocked on clk_div8 with the guard and monitor outputs. rst_n and los drop the enables and pd_en without a clock, and reach the sequencer through its synchronizer. | |

Phase error in the model and on transistors is taken the way the PFD pairs edges: for each c0 rise, e = c8 - c0 with the nearest c8 rise.

### Pulse charge

The pump does not give its DC current on a lone pulse. In the charge deck at tt, the current into vctrl during the lone part of a long UP pulse starts near 10 µA and is only 13 µA after 250 ps, where the DC sweep gives 19.9 µA. At zero lead UP and DN go through the same start and it cancels, but every picosecond of lead carries less than I·1 ps. We have not separated how much of this comes from the steering pair's handover and how much from the source node recharging.

The charge deck measures the net charge of single leads at vmid. At tt a lead of T/8 gives 5.22 fC against 6.23 fC for I·L, and a lead of T/32 gives 1.44 fC against 1.56 fC, so the efficiency e(L) = Q(L)/(I·L) is 0.84 and 0.92. The model reads e(L) for the sign of the lead, linear in |L| between the rows and flat beyond them, and takes the shortfall out of the overlap of that cycle's UP and DN pulses. The bandwidth figure uses e at the shortest measured lead, because the loop's corrections near lock are shorter still. About 4% of a T/8 pulse's charge reaches vctrl in the following cycle, after the pulses have cleared. It is counted in the row but lands within the overlap in the model.

### Gates around a loss of reference

Each gate retimes its enables on its own input, so the model keeps a small shift register for each path of each output, clocked by that input's falling edges. los enters the register as a disable and never touches a running pulse. A reference that stops low leaves every output low with its gate still open, and when it returns, each output passes gate_edges whole pulses before the disable reaches the end of the register. A reference that stops high leaves the taps and the outputs high until backstop, which the detector raises only while refc is still high, so that output's last pulse is about twice the timeout long. A returning falling edge ends backstop, and a gate it reached first stays closed through the return.

As an example, with the unit tests' parameters (tap to out 150 ps, backstop 21 ns after the last refc edge and 250 ps to out, gate_edges 2) a stop high of 60 ns ends every output's last pulse 21.35 ns after the last refc edge, and a stop high of 15 ns leaves it running until the returning falling edge, after which one more whole pulse passes.

The gates pass whole pulses only if the line holds still while they are open, and two things would move it. When the reference stops, the last c8 edge sets UP and no c0 edge answers it. The pulse limiter freezes the pump t_lim later, so vctrl rises by the charge of t_lim (Icp·t_lim/C, about 0.15 V at ss_hot) and not by the charge of a whole timeout. los then reaches the sequencer only through its synchronizer, which clk_div8 clocks once the reference is back, so band and preset move on the third clk_div8 edge after the return, when every gate has closed. pd_en falls with los and stays low until the sequencer has reset, which resets the PFD and keeps the pump off after los has fallen, while a far gate may still pass a returning pulse.

## Parameter file

The bench writes `model_parameters.txt` in its run folder, one keyword a line with its fields, `#` for comments. It begins with two comment lines, the command that made it and the SHA-256 digest of circuits/ (tests/cases/logic/README.md gives the rule), which the logic bench checks. Lines marked as rows repeat, the others appear exactly once. The reader fails on an unknown keyword, a wrong field count, a field that is not a number, a missing line, and rows that leave a band, rate or threshold out, and it names the file, line and field. The agreement bench's file leaves out refc_ps, guard, monitor, monitor_delay_ns, preset, detector, backstop, divider_ps, gate_ps and gate_edges, and `bietap_model lock` and `agreement` read it as a step-only file, which may lack exactly those.

| Keyword | Fields | Meaning |
|---|---|---|
| corner | name | Corner of the measurements |
| vdd_v, vmid_v | V | Supply and the measured vmid |
| filter_pf | pF | Capacitance on vctrl, filter and every load on it |
| line_bias_ns | delay, two time constants | The line's control behind vctrl (0 0 0 without a bias block) |
| pump (rows) | vctrl V, I_up µA, I_dn µA | Pump currents over vctrl |
| pulse (rows) | vctrl V, lead ps, charge fC | Net charge on vctrl of one cycle in which c8 leads c0 by lead (negative when it lags), less the charge of a zero-lead cycle. At least one row of each sign. |
| line (rows) | band, rate MHz, vctrl V, D ps, c0 ps, receiver ps, taps | One cycle of a tuning curve. D runs from c0 to c8, or is 8/k of c0 to ck for the last tap k that toggles. taps holds T (toggles), H or L (stuck high or low) for taps 0 to 8. |
| refc_ps | ps | ref pin to refc |
| pfd_ps | UP tcq, DN tcq, UP clear, DN clear, release, ps | Clock to UP and to DN, then the clears and the reset release after the later clock edge |
| pfd_t_en_ps, pfd_disable_ps | ps | Capturing c5 fall to the reset release, pd_en fall to UP cleared |
| pulse_limit_ns | t_lim, reset, ns | The charge of a limited UP pulse as a time of full pump current, and UP falling to long falling. The reset must be shorter than t_lim. |
| guard (rows) | rate MHz, t_rise ps, t_fall ps | Data edge times against c0 at which the guard's flip-flops change their reading |
| monitor (rows) | name, trip on rising vctrl mV, trip on falling vctrl mV | vin_low, vin_high, vout_low, vout_high |
| monitor_delay_ns | ns | Response to a 50 mV step past a threshold |
| preset (rows) | start V, settling ns | Time to within 10 mV of vmid |
| detector (rows) | rate MHz, timeout ns, flag ns, release edges, release ps | From the last refc rise, and the returning edge after which los falls |
| backstop (rows) | rate MHz, ns | From the last refc rise to backstop, on a reference stopped high. It must come after los. |
| divider_ps | ps | refc to clk_div8 |
| gate_ps | tap, ref, backstop, ps | Tap to out, refc to out (bypass), backstop to out on a tap stopped high |
| gate_edges | count, 1 to 4 | Falling edges of a gate's input from los to the gate's close, counted from the first edge after los |

## Measurements

Every deck keeps only the nodes it writes (`.save`), which took about a fifth off the line and los decks. Each deck simulates a part of bietap_core that the bench cuts out of circuits/bietap_core.spice, keeping the blocks it needs with the core's own connections, so a block whose ports change is followed without an edit to the bench. A block that the bench does not know (the line bias block, for example) is kept wherever the bias generator is. pulse_limit is kept beside the pump in the filter, pump, pfd and charge decks, so UP and DN carry its load there, with long left open, and only the limit deck connects long to the pump's freeze. Currents come from the bias generator in every deck, the reference comes through 50 Ω with 50 ps edges, and logic pins through 1 kΩ.

| Deck | Circuit and run | Gives |
|---|---|---|
| bias | Line with receivers, bias generator and bias block. DC sweep of vctrl from 0.1 to 0.9 of vdd, then a 30 mV step at vmid. | Static map of the line's control, its delay and two time constants |
| line | Reference receiver, line and tap receivers, each receiver output loaded by the first stages of its pins and 10 fF. The line's control is ramped through its range at 500, 400 and 250 MHz in one transient, one table point a cycle. One ngspice run holds the four bands' transients, the band pins changed between them. | Tuning tables with the toggle map, c0 and tap-receiver delays |
| filter | Pump with UP held on into the filter, the monitor and the bias block on vctrl, the current read on its way in. Two more copies preset from 0 V and from vdd with the pump frozen. | C, vmid, preset settling |
| pump | Two pumps, UP on and DN on, each with its own bias generator, vctrl swept | I_up and I_dn over vctrl |
| charge | PFD, pump, filter, monitor and bias block on vctrl as in the core, clocks through receiver-strength drivers, vctrl preset to vmid. One cycle at each of +T/8, -T/8, +T/32 and -T/32, five cycles apart, and the pump current read on its way to vctrl. Each lead's charge is summed over its cycle and the two after it, less the three cycles before it. | Pulse charge |
| pfd | PFD with its pump at zero lead, clocks through receiver-strength drivers; a second PFD with fb alone holds UP until pd_en falls | tcq, clears, reset release, t_en, disable |
| limit | pulse_limit, the core's OR3 and the pump with its bias generator, vctrl held at vmid. One 8 ns UP pulse through 1 kΩ with upb its complement. The charge into vctrl from the UP rise to its fall, over the pump current in the second half of the time before long rises. | t_lim, reset |
| monitor | Monitor with the bias generator's thresholds, vctrl ramped at 0.1 V/µs near each threshold, inner then outer, then 50 mV steps | Trip points, response time |
| guard (250 and 500 MHz) | Guard with the logic's synchronizers as load, taps from sources through kit inverters, two cycles at D = 3.98T, then D swept to 4.06T in steps of 0.005T | t_rise, t_fall |
| los | Reference receiver, detector, divider, bias generator and the first output gate and buffer, the other gates' pins as capacitors. Stops of 50 ns, high and low at 400 MHz, high at 250 MHz and low at 500 MHz, the gate passing a tap at 400 MHz and refc at 250 MHz, with en_tap held high through the stops at 400 MHz. | Detector timing, release, backstop, divider, gate delays, gate_edges, ref to refc |

The los deck times backstop on the two stops high, where the detector raises it, and fails if it rises other than once there or before los. On the stop high at 400 MHz out1 must stay high from los until backstop, and the fall after backstop gives the backstop delay. gate_edges comes from the stop low at 400 MHz: the first returning tap pulse that out1 does not follow marks the gate's close, and the tap's falling edges from los up to that pulse are counted. The deck holds en_tap high, so the gate opens again once los has fallen, and the count needs at least one pulse to be blocked, which it fails without.

Near D = 4T the nearest edge of every guard tap passes the sampling instant at once, k(D - 4T)/8 from it, a rise for taps 2 and 6 and a fall for taps 1, 3 and 5. A sweep of 17 cycles there brackets both boundaries to a few picoseconds, where a sweep of D from 0.6T to 8.6T took ten times as long. The first version swept from 3.94T and read only from 3.98T on, so its first six cycles were dropped, and the readings and boundaries are unchanged. The five samplers are one kit cell on one clock, so the model uses the same two boundaries for all of them. The window the bench prints from them is the decode's: the lower edge where tap 5's fall passes the sampling point, 0.8T + 1.6·t_fall, and the upper edge where tap 3's does, 4T/3 + 8/3·t_fall.

The tuning tables drive the line's control directly. A ramp of vctrl through the bias block would lag by τ times its slope, about 290 mV in the first version of this bench, so every point is placed instead at the vctrl that holds the control where the ramp had it, through the static map of the bias deck.

The table points lie 60 to 90 mV apart, and the line's gain changes by a third from one interval to the next. The model therefore reads D through a monotone cubic, whose slope is continuous. With straight lines between points the lock vctrl at tt sat on a table point, the gain read 1719 ps/V below it and 2543 ps/V above it, and the model's step response came out 35% too large.

## Figures

The `model` bench prints these at the corner's rate (400 MHz). bandwidth_mhz is printed once for each band that can lock at 400 MHz with vctrl inside its inner thresholds, and every one is judged. Cold starts run from rst_n with the start band written to CTRL (relock) in the third clk_div8 cycle, from every band, at 250 and 500 MHz and just either side of each band's inner-range ends and guard-window ends between them. A cold start ends at the later of the locked flag and the cycle from which the phase error stays under 30 ps, and one that ends locked with D/T outside 0.5 to 1.5 counts as a harmonic lock. los_flag_ns and min_pulse_pct come from one run at each of 250, 400 and 500 MHz: lock, bypass, hold and locked again by register writes, stops high and low of 30 ns, stops of 5 ps, 50 ps, 200 ps and T/2 beyond the timeout, both levels, stops high whose returning falling edge comes 50 ps before and after backstop, one stop high of twice that, and rst_n while locked, with a relock after each. Two more runs take them into a return at another rate. One locks at 250 MHz, stops, and comes back at 500 MHz, then stops again and comes back at 250 MHz, and the other does the same from 500 MHz. Each stop is low and high, of 30 ns and of 5 ps, 200 ps and T/2 beyond the timeout of the rate that stops, which gives 16 stops in each run, every one from lock. Each output pulse is measured against the period of the reference cycle that made it, so the pulses around a change of rate are judged against their own rate. drift_unlocks counts how often locked fell while the line's delay drifted by 5% either way over 4 µs after lock (finding 10), and pump_mismatch_pct is (I_up - I_dn) over their mean at the vctrl where the search locks.

All from the schematic through the model, with `make logic-parameters` at commit 0c4c8f6 (circuits digest ac93e06e9d91, with pulse_limit, los reaching the sequencer through its synchronizer, pd_en held low from los until the sequencer's reset, and the returns at another rate), which runs `signoff sim signoff/bietap.toml model --corner CORNER` at each corner:

| Figure | Limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| bandwidth_mhz, one for each band that locks 400 MHz | 4 to 25 MHz | 10.15 (band 0), 6.28 (band 1) | 7.39 (band 0) | 14.46 (band 0), 9.09 (band 1), 5.46 (band 2) |
| coldstart_us, worst of all starts | under 5 µs | 2.01 (80 starts) | 2.22 (64 starts) | 2.33 (80 starts) |
| harmonic_locks | 0 | 0 | 0 | 0 |
| los_flag_ns | under 20 ns | 11.86 | 16.17 | 8.70 |
| min_pulse_pct | at least 40% | 49.15 | 47.75 | 49.53 |
| drift_unlocks | | 0 | 0 | 0 |
| Search band at 400 MHz and its lock vctrl | | 1, 0.681 V | 0, 0.794 V | 1, 0.889 V |
| pump_mismatch_pct at that vctrl | | -0.20 | -0.33 | -0.24 |
| C on vctrl | | 0.474 pF | 0.521 pF | 0.431 pF |
| Line bias delay and time constants | | 2.1, 2.5, 2.1 ns | 2.8, 3.2, 2.7 ns | 1.8, 2.1, 1.3 ns |
| backstop after the last refc edge, 250 and 400 MHz | | 21.27 ns | 28.82, 28.79 ns | 15.60, 15.61 ns |
| Gate: tap, refc and backstop to out, gate_edges | | 278, 439, 756 ps, 2 | 365, 578, 984 ps, 2 | 212, 344, 581 ps, 2 |
| pulse_limit: t_lim as pump charge, reset | | 2.93 ns, 452 ps | 3.93 ns, 610 ps | 2.17 ns, 333 ps |
| Bench CPU (ngspice and model) | about 4 min, 5 at most | 121 s | 103 s | 180 s |

The number of cold starts differs between corners because rates closer than 0.1 MHz are run once. The whole `make logic-parameters` took 406 CPU seconds (412 s of wall time), and it wrote the three parameter files exactly as they were at commit 811bbed. Every row but min_pulse_pct reads as it did there. min_pulse_pct falls from 50.00 because of the returns at another rate, and the runs at one rate still give 50.0% at every corner. The bandwidths moved by at most 0.06 MHz from the run before the limiter, because UP and DN now carry its input load in the charge deck. Cold starts, los_flag_ns and the lock points did not move, so the limiter takes nothing from acquisition that these runs can see.

### Pulses after a loss of reference

Every output pulse around a loss of reference with a return at the same rate is now whole (50% at every corner). Before the limiter and the new reset order, min_pulse_pct read 39.36% at tt, 22.68% at ss_hot and 33.71% at ff_cold (`make logic-parameters` at commit 63cbf7f), and the shortest pulses were not cut by a gate. They came from the line, whose delay moved while the retimed gates still passed the returning reference. Three things added up.

1. When the reference stops, the PFD is left with UP set by the last c8 and no c0 to clear it, so the pump drove vctrl up until los froze it. At ss_hot band 1 at 250 MHz this reached 1.35 V, above the 1.15 V from which its tuning table has the far taps stuck.
2. los reset the sequencer at once, so band went to the reset band and preset pulled vctrl back towards vmid while the reference returned.
3. A gate closes only on falling edges of its own input. It passes gate_edges whole pulses after the return while the line's delay slides, and a tap held high by a swallowing line keeps its gate open until the line toggles again.

The pulse limiter ends the first and the new reset order the second. The third is how the gates are meant to work, and it is harmless once the line holds still. The largest rise of vctrl from the last edge to los over all the stops of the three rates is 123 mV at tt, 159 mV at ss_hot and 103 mV at ff_cold, against 354, 503 and 265 mV in the same model without the limiter. These were printed by a scratch program that runs the same cases as the model bench on the committed parameter files, once as they are and once with t_lim set to 1 µs.

The ss_hot row has the least room. In the first version of the limiter, whose inverter tripped at vdd/2, the charge of a limited pulse was worth 4.47 ns of pump current at ss_hot, and min_pulse_pct read 17.7% there (out7 at 250 MHz, a stop low of the timeout plus T/2). vctrl rose by 0.18 V to about 1.11 V, where the line's far taps stick, and the returning pulses passed a line that was still sliding behind the bias block's lag. With the limit alone at 1 µs the same corner reads 34.2%, so the limit is needed there, and it must be short enough. On the committed ss_hot file the model reads 50% up to t_lim = 4.25 ns and 15.25% from 4.3 ns, against the 3.93 ns that the circuit gives (bietap_model figures on copies of the file with only pulse_limit_ns changed). tt stays at 50% up to 5 ns at least.

### Returns at another rate

With a return at another rate the shortest pulse is the first returning low pulse on out1 after a stop high of the timeout plus T/2 at 250 MHz, back at 500 MHz (49.15% at tt, 47.75% at ss_hot and 49.53% at ff_cold). It comes from the slide during the stop, before los. The limited UP pulse raises vctrl (at ss_hot from 0.93 V to 1.09 V in band 1), and the line is still following it through the bias block when the returning pulses pass. pd_en is already low then.

The same runs with the logic as it was before pd_en was gated by gate_run_n give the same three figures (bietap_model figures on the committed parameter files, built once with each version of rtl/bietap_control.sv). There the PFD drives the pump from los's fall, which in these files comes 0.45 to 0.8 ns after the third returning edge. At ss_hot, locked at 250 MHz and back at 500 MHz after 30 ns, DN then pulled vctrl down by 56 mV within 1.4 ns while out8 still passed the second returning pulse. That pulse still read at least 49.95%, because the line sees vctrl only through the bias block's delay (1.8 to 2.8 ns at the three corners) and lags, so the slide reaches the far stages after the pulse has left them. The design review's hand count, in which the line follows vctrl at once, gave about 44% for this return. The model therefore does not show the fault that gating pd_en removes, and the gate rests on the logic's own checks.

A steady new rate is taken at once, faster or slower, for the line's tables and the detector. Before that, a faster return was read through the median of the last eight periods, which kept the 250 MHz tables for four cycles at 500 MHz and then switched them while pulses were in the line. That step in D shortened the pulses to 43.8% at ss_hot on its own, with either version of the logic.

### At the crossings

At the four crossings the bench was run by hand at commit 0c4c8f6 on the circuits of commit 811bbed (digest ac93e06e9d91, unchanged since) with `CORNER=CROSSING RUN_DIR=build/xing/model-CROSSING python3 benches/model/run` (schematic through the model). Every figure lies inside its row, and every one but min_pulse_pct and the CPU time reads as it did at commit 811bbed, before the returns at another rate. The shortest pulse is again the first returning low pulse on out1 after a stop high at 250 MHz, back at 500 MHz.

| Figure | Limit | ss_cold | ff_hot_low | tt_passive_high | tt_passive_low |
|---|---|---|---|---|---|
| bandwidth_mhz, one for each band that locks 400 MHz | 4 to 25 MHz | 5.52 | 15.47, 11.05 | 6.77 | 15.30, 10.45, 5.77 |
| coldstart_us, worst of all starts | under 5 µs | 2.69 (56 starts) | 2.33 (80 starts) | 2.23 (56 starts) | 2.33 (80 starts) |
| harmonic_locks | 0 | 0 | 0 | 0 | 0 |
| los_flag_ns | under 20 ns | 15.06 | 10.05 | 14.44 | 9.58 |
| min_pulse_pct | at least 40% | 49.22 | 49.31 | 49.16 | 49.56 |
| drift_unlocks | | 0 | 0 | 0 | 0 |
| Search band at 400 MHz and its lock vctrl | | 0, 0.769 V | 1, 0.810 V | 0, 0.840 V | 1, 0.839 V |
| pump_mismatch_pct at that vctrl | | -0.43 | -0.85 | -0.22 | -0.30 |
| C on vctrl | | 0.522 pF | 0.435 pF | 0.518 pF | 0.434 pF |
| pulse_limit: t_lim as pump charge | | 3.93 ns | 2.50 ns | 3.58 ns | 2.35 ns |
| Bench CPU (ngspice and model) | | 122 s | 112 s | 128 s | 123 s |

In the first runs at the crossings (commit d9ce6d7) the bench stopped at ss_cold in the line deck, because near the top of the 500 MHz ramp bands 2 and 3 let c0 miss a reference edge. Those cycles now give no tuning point where vctrl lies above vout_high (the design notes have the case). At ss_cold the one band that locks 400 MHz gives 5.52 MHz, close to the lowest figure of the corners (5.46 MHz in band 2 at ff_cold), because the pump's current is lowest there (14.5 µA at vmid on the charge_pump block bench) and the filter sits at its high corner.

With the pump drawn with one source and one sink unit (tests/faults/pump_one_unit.patch, applied to a copy of the tree) the same command at tt gives 3.20 MHz for band 1 and 4.87 MHz for band 0, so the bandwidth row fails. Cold start stays at 2.01 µs.

The bandwidth is f_bw = -ln(1 - Kdl·Icp/C)·fref/(2π) at the lock vctrl, with Kdl from the tuning table, Icp the mean of the two pump currents there, each times its pulse efficiency at T/32, and C from the filter deck. It is the -3 dB bandwidth of the first-order loop, and Kdl·Icp·fref/(2π·C) while Kdl·Icp/C is small. The second pole of the line bias block is not in it. The model's outputs have no duty distortion of their own, so min_pulse_pct reads 50% wherever every pulse is whole and the line holds still. Below 50% it shows a pulse that the line itself shortened while a gate passed it, because the line's delay moved between the pulse's two edges.

## Agreement with transistors

The `agreement` bench measures only what a phase step near lock reads: the bias block, the line at the rate of its tables nearest the corner's (400 MHz, with one more settling cycle since that ramp runs alone), the filter, pump, pulse charge and PFD. The guard, monitor, preset, detector, divider and gates are left out of its parameter file, and the model runs without them, which is exact here because a step with the logic's pins held reads none of them (a unit test checks the step against the whole file). It takes the band the logic's search settles in, walked from band 1 on the tables' D(vmid)/T against the guard's window, which it measures at the rate with the same D sweep as the model bench (about 18 CPU seconds). A band inside the window whose table gives D over T at vin_low is left for the faster band, as the logic leaves it on the monitor's reading. It then takes the table's lock vctrl in that band.

The tables put the transistors' lock some tens of picoseconds away (28 ps of D at tt), and the loop takes about 40 cycles to settle that. So the bench first runs bietap_core open loop for seven cycles at the table's lock vctrl, reads D - T in cycles 5 and 6, and starts the real run at the vctrl where the table's gain says D is T. That run holds the logic's pins as in a release (preset low, inner high, hold low, outputs off), raises pd_en midway between two falling c5 edges so that the PFD acts from cycle 7, steps the reference T/8 later after 28 cycles, and runs on after the step for four time constants of the slowest band that holds the rate, taken from the model's own bandwidth at the corner (`bietap_model step-length`: 41, 37 and 48 cycles at tt, ss_hot and ff_cold in the CI run of fc24d47). The core deck saves only c0, c8, vctrl and los, uses KLU and a maximum step of T/100.

The model runs the same reference, pins and pd_en. It first finds its own settled vctrl over 400 cycles without the step, then starts as far from it, in picoseconds of D, as the core started from the error it settles at (cycles 5 and 6 against the last six cycles after the step), so that what is left of each side's start at the step is alike.

The step reaches c8 a period after c0, so the PFD sees it for one cycle only, and from then on the error is the loop's own correction decaying. The figure step_error_pct is the largest difference between the model's response and the transistors' over cycles 2 to N − 1 after the step, N being the run's own length after it, over the largest transistor response in those cycles, where each response is the error less that side's own settled error over the ten cycles before the step. A static phase error is no part of the response, and it has its own row on transistors (static_phase_error), so it is kept out of the comparison. The raw comparison of the errors themselves is printed as step_error_raw_pct, and both settled errors beside it. The C++ code that computes the figure has its own tests: a known answer, the worse difference early and late and of either sign, the largest transistor error first and last, a static offset that scores 0% on the response and 20% raw, and garbled, short and missing inputs.

In the CI run recorded in runs/ci.txt (commit e233664) the bench read 9.10% at tt and 7.04% at ss_hot, and 56.58% at ff_cold. There the core's operating point failed gmin and source stepping once the missing-edge detector gained its latch, and ngspice's transient op, which it falls back to, dropped the .ic on vctrl, so the core started at 0.509 V instead of 0.895 V and had not settled at the step. Every core run now carries a .nodeset on vctrl beside its .ic, which lets dynamic gmin stepping converge, and the bench fails if a run starts more than 1 mV from the vctrl it asked for. Rerun with `signoff sim signoff/bietap.toml agreement --corner ff_cold`, ff_cold reads 7.35% (schematic, settled errors −3.97 ps in the model and −2.86 ps on transistors, 1372 CPU seconds).

These runs were made while the bench stood in a second configuration, signoff/outside_ci.toml, which has since gone. The bench block moved unchanged into signoff/bietap.toml, where CI runs it.

All from the schematic, with `signoff sim signoff/outside_ci.toml agreement --corner CORNER --out build/model/a-CORNER`:

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| step_error_pct (limit 20%) | 9.06 | 6.92 | 7.37 |
| step_error_raw_pct | 34.66 | 34.35 | 4.73 |
| Settled error, model and transistors (ps) | -5.77, 1.59 | -5.54, 4.45 | -3.97, -2.86 |
| Band, table lock vctrl, core start | 1, 0.684 V, 0.695 V | 0, 0.799 V, 0.808 V | 1, 0.891 V, 0.895 V |
| D - T at the table's lock vctrl (table_offset_ps) | -28.1 ps | -26.0 ps | -13.8 ps |
| Core's start from its settled error (start_offset_ps) | -6.0 ps | -4.4 ps | 2.7 ps |
| cpu_transistor_s (open-loop run and core run) | 911 | 809 | 1270 |
| Whole bench CPU | 1050 s | 909 s | 1527 s |
| Previous bench (T/200, 48 cycles to settle): step_error_pct, CPU | 8.12%, 1982 s | 5.23%, 1823 s | 5.63%, 2255 s |

The previous bench's runs were made on the circuits of their own start time, before the loop filter's preset switches became low-threshold devices, on a host running seven to nine other ngspice jobs. At tt the largest difference now comes both at cycle 2 (2.4 ps, where the previous bench had 2.1 ps) and in the late cycles, where the transistors' slow mode is not yet over (2.4 ps at cycle 30), at ss_hot at cycles 8 to 12 (2.1 ps), and at ff_cold at cycle 2 (2.7 ps). A core run of 23 cycles with the step at cycle 10, at T/100 and at T/200 from the same start, put the settled error 1.0 ps higher at T/100 and moved the response by at most 0.75 ps, about 3% of its peak, while T/70 moved it by up to 6 ps. The whole bench with its core at T/200 (run by hand into build/model/a200-tt) gave 9.65% at tt against 9.06% at T/100, for 1514 CPU seconds against 1050.

Before the pulse charge was modelled, the stored core runs of the previous circuits scored 20.9% at tt, 8.0% at ss_hot and 24.4% at ff_cold, with the model's error decaying faster than the transistors' after the peak.

The model runs the step, with its 400 cycles of settling first, in about 15 ms, against 810 to 1270 s for the open-loop and core runs, which are four fifths of the bench. ff_cold is the slowest corner, at 12 CPU seconds a cycle of the core against 9.4 at tt, and its bias deck needs gmin stepping. The remaining difference between the settled errors (7 to 10 ps) is the static phase error, which the model does not predict closely because it holds no charge injection or switch timing inside the pump.

At the four crossings the agreement bench was run by hand on the circuits of commit d9ce6d7 with `CORNER=CROSSING RUN_DIR=build/xing/agreement-CROSSING python3 benches/model/run agreement` (model against schematic). The first run at ss_cold read 30.39%. There the pump's offset holds the transistor loop near +15 ps from D = T, so the core, started at D = T, was still walking towards its settled error at the step, and so was the model, by a different amount. A core run that starts more than 10 ps from the error it settles at is now made a second time from that error, and the ss_cold figure below comes from the second run (build/xing/agreement2-ss_cold). The other three crossings started within 2.2 ps and were not repeated.

| Figure | ss_cold | ff_hot_low | tt_passive_high | tt_passive_low |
|---|---|---|---|---|
| step_error_pct (limit 20%) | 11.11 | 8.42 | 7.17 | 5.05 |
| step_error_raw_pct | 64.03 | 11.86 | 23.87 | 20.41 |
| Settled error, model and transistors (ps) | -8.21, 14.26 | -5.90, -1.60 | -4.72, -0.16 | -5.30, 1.75 |
| Band, table lock vctrl, core start | 0, 0.773 V, 0.785 V | 1, 0.811 V, 0.822 V | 0, 0.840 V, 0.850 V | 1, 0.843 V, 0.851 V |
| D - T at the table's lock vctrl (table_offset_ps) | -28.5 ps | -29.5 ps | -32.2 ps | -25.6 ps |
| Core's start from its settled error (start_offset_ps) | 0.16 ps (-14.09 in the first core run) | 1.15 ps | 0.16 ps | -2.16 ps |
| cpu_transistor_s | 1988 | 857 | 917 | 944 |
| Whole bench CPU | 2168 s | 953 s | 1053 s | 1065 s |

The raw figure at ss_cold is large because the settled errors lie 22 ps apart there. That difference is the static phase error, which has its own row on transistors (11.38 ps on the lock bench at ss_cold).

## What the model leaves out

- Noise and jitter. Every edge is exact, so the model says nothing about the jitter rows.
- Duty distortion in the line, the receivers and the gates. Outputs are whole half periods.
- Mismatch between stages. Every stage takes D/8, so the tap spacing row is not the model's.
- Memory in a stage. A stage's delay depends on the vctrl it reads at its midpoint and not on how long ago it last switched.
- Large-signal behaviour of the line bias block. Its delay and two poles come from a 30 mV step at vmid and are used at every vctrl.
- The pulse efficiency away from vmid and beyond T/8 of lead. The rows are measured at vmid and held flat beyond the longest lead, which covers a T/8 step but not the long first pulses of a release far from lock.
- Charge injection and switch timing inside the pump at zero lead. The settled error differs from the transistors' by 1 to 12 ps (agreement bench), so static phase error is a transistor row only.
- The timing of charge that reaches vctrl after the pulses clear (about 4% of a T/8 pulse), which the model puts inside the overlap.
- A slow mode of the transistor loop. From any start its error keeps moving with a time constant of about 16 cycles (40 ns at 400 MHz) after the fast settling is over, and the model has no such mode. What is left of it at the step is in the agreement figure.
- Supply and temperature changes during a run, other than the drift case that scales the tuning tables.

## Tests

`make test` runs test_model on the parameter files in tests/cases/loop_model/ (written by generate.py there). A first-order loop with a linear line, Kdl = 4 ns/V, 20 µA and 0.5 pF shows the step for one cycle, then a correction of Kdl·Icp/C = 0.16 of it, shrinking by 0.84 a cycle to within 0.002. Its bandwidth reads -ln(0.84)·400 MHz/2π. A 2% UP excess settles at 2% of the overlap. A model of twice the bandwidth scores over 20% against it on the agreement figure, and the same model against itself 0%. A swapped pump sign diverges and is reported so, while a loop with half its UP current, which settles more than 10 ps early and comes back to that error after the step, is not taken as diverging, because the test takes each error about the error settled before the step. A bias lag halves the first correction and the loop still converges. Pulses that deliver 75% of I·L at T/8 and 90% at T/32 give a first correction of 0.75·0.16 of the step, small errors that shrink by 1 - 0.9·0.16 a cycle, and a bandwidth from the 90% figure, and a pulse row whose charge has the wrong sign fails. The guard with zero offsets reads below at D = 0.79T, the window from 0.81T to 1.32T and above at 1.34T. A file that holds only what a step reads is refused as a whole model and gives the same step response as the whole file, and a model started 5 mV off its lock settles back to it before the step, or 20 ps of D away from it when asked. Missing, garbled, short and truncated parameter files fail with the line and field named.

A reference at 250 MHz that stops for 60 ns, low or high, and comes back at 500 MHz, and the same from 500 to 250 MHz, with the PFD off, gives pulses of exactly 50% (within 10⁻⁶), where the median period that the model used before would read the first 500 MHz pulses as 25%. With pd_en dropped by los, the model locked at 400 MHz with D = T and back at 250 MHz after a stop low of 60 ns holds vctrl within 1 nV from los to 19 cycles after the return. With pd_en kept high it moves vctrl up by more than 0.1 V (0.26 V), because every returning cycle gives 1.5 ns of UP once los has fallen.

The pulse limiter has its own tests at lock with the PFD on, where the charge of t_lim (2.5 ns at 20 µA into 0.5 pF) is 0.1 V. One reference edge that comes 3.5 ns late leaves UP alone for 3.5 ns, and vctrl moves by 0.1 V within 1 mV, where the same model without the limit moves it by more than 0.138 V. An edge 2 ns late moves vctrl by its own 0.08 V, exactly as without the limit. A stop moves vctrl by 0.1 V within 1 mV and keeps long high, where without the limit it moves by more than 0.2 V before los.
