Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who had no part in it and read only the specification, the limits and the plan. Each finding below came with a failing case worked by hand, and the plan carries every fix. A second reading of the plan added cases A and B, and a review of the first landed loop added findings 19 to 24 at the end of the table. The last column says which test covers the finding today and which test is still to come, and with which part.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 26 36

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The logic needs 42 clk_div8 cycles to enable the outputs, longer than the 400 ns lock run, so out2 never toggles and duty and power go unmeasured.
     - Serious
     - The closed-loop benches drive the logic pins as the logic holds them, with the outputs on from the start, and the lock bench fails when out2 gives fewer than 20 whole cycles.
     - Now: lock bench (``benches/lock/run``) and the measurement test ``out2 with 19 whole cycles``. The logic's own search on the search blocks: the recorded ``make startup`` run (``runs/startup.txt``), which leaves the output gates out.
   * - 2
     - A signed mean of c8 - c0 - T of -5 ps meets a lone maximum by its sign alone.
     - Serious
     - phase_error_ps is the absolute mean.
     - Now: measurement test ``offset_minus12`` reads 12.
   * - 3
     - Stop-and-relock cases on the whole core with the logic cost about 160 CPU minutes a corner.
     - Serious
     - A small gate deck with five short cases per rate, a 200 CPU-minute budget and a measured ngspice rate table.
     - Now: the ngspice rate on bietap_core at tt in the design notes, and the gates bench (``benches/gates/run``) on its small deck with three case runs a rate, 6.5 to 23 CPU minutes a run on the development host (doc/blocks/outputs.md). That is over the 4 minutes a rate that the budget gives.
   * - 4
     - Extraction can slow a 600 MHz schematic to 420 MHz at ss_hot, losing coverage.
     - Serious
     - 10 fF of wire load on every tap node, a 750 MHz schematic target at ss_hot, and a re-size from the measured extraction ratio.
     - Now: 10 fF on every tap node in the delay line. Pending with the line bench and the layout.
   * - 5
     - Line, tap receiver and buffer at 25 ps each use the whole 75 ps duty budget, and a kit AND-OR adds about 75 ps.
     - Serious
     - 10, 20, 15 and 15 ps for reference receiver, line, tap receiver and gate with buffer, and our own balanced NAND-NAND gate.
     - Now: lock.duty2_pct at tt, and the duty figures of the reference_receiver, delay_line, tap_receiver, output_gate and output_buffer block benches. Pending with the corners: duty at ss_hot and ff_cold.
   * - 6
     - With c2, c3, c5 and c6 alone the guard reads a line at 5.33T to 5.6T as fast, and the search ends in cal_fail.
     - Serious
     - c1 joins the guard, with a decode that is exact below 8T, and every band's vmid delay stays under 8T.
     - Now: c1 is sampled in lock_guard, and its block bench prints the code at 0.7T, T and 1.5T. The logic bench stretches band 3 to 5.45T at vmid and checks that the search leaves it for band 2 (``benches/logic/run``). The model bench sweeps D through the guard for its boundaries and cold-starts from every band at 250 and 500 MHz and at the band-edge rates between them (``benches/model/run``).
   * - 7
     - At D = T, c3 falls T/8 before the sampling edge, inside the kit setup time at slow corners, so lock reads as above.
     - Serious
     - A clock buffer chain sized to equal c3's setup margin and c5's hold margin, and a lock check without q3.
     - Now: lock_guard bench prints both margins at tt, ss_hot and ff_cold, and the model bench measures the boundaries at each corner and decodes with them.
   * - 8
     - A PFD enable retimed on c0 lands after c8 for D below 0.88T, pairing each reference edge with its own tap 8.
     - Serious
     - Two retiming flip-flops on the falling edge of c5, and the measured t_en in the model.
     - Now: pfd bench prints t_en, and the lock bench raises pd_en on a falling edge of c5. The logic bench releases each band at the bottom and at the top of the guard window, wherever that rate lies between 250 and 500 MHz, and checks that vctrl moves toward lock (``benches/logic/run``). The model bench's cold starts at 500 MHz use the measured t_en at each corner.
   * - 9
     - c0 carried about 10.8 fF against 3.8 to 5.6 fF elsewhere, putting 13 to 27 ps on the out8-to-out1 spacing.
     - Serious
     - Every receiver output carries the same pin set, real or dummy, with the guard's clocks behind one buffer.
     - Now: bietap_core gives c0 to c8 one PFD-type clock pin, one guard pin and one output-gate input pair each, and the spacing bench runs bietap_core itself with the guard's clock pin on c0 (``benches/spacing/run``). Its 20 samples run in CI, and the row is pending because one sample misses (tap_spacing).
   * - 10
     - The guard window is wider than a band, so a search can lock just inside a monitor threshold and drop out after a few degrees of warm-up.
     - Serious
     - Inner thresholds while searching and outer ones once locked.
     - Now: vctrl_monitor bench prints both threshold sets, and the logic bench drifts the tuning table by 5% either way after lock at 250, 400 and 500 MHz with the outputs kept on (``benches/logic/run``).
   * - 11
     - An asynchronous reset switched band and preset while the gates were open, shortening pulses to about 0.32T.
     - Serious
     - Reset, enable, band_force and relock drop the enables first and change band, preset and pd_en two clk_div8 cycles later.
     - Now: the logic bench's order check on every clock and its reset-while-locked cases (``benches/logic/run``), the sanity testbench, and the reset case in the gate bench (``benches/gates/run``).
   * - 12
     - A reference returning just after the timeout gave a los pulse too short to reset the gate flip-flops.
     - Serious
     - los is latched, clears on the second returning edge, and the comparator has hysteresis.
     - Now: missing_edge_detector bench prints the los width after the reference returns, and the gates bench's stop just longer than the timeout gives whole pulses and a los of at least 2.1 periods. Pending: a single missing pulse.
   * - 13
     - hold survived a restart, so a search with a frozen pump declared lock up to 830 ps from T.
     - Serious
     - hold acts only in the locked state.
     - Now: the logic bench's cases with hold across a reference stop and hold written during a search, under the invariant that locked implies under 30 ps of model phase error (``benches/logic/run``).
   * - 14
     - 5% pump mismatch over a 250 ps overlap is 12.5 ps, and kit flip-flops at ss_hot push the overlap past 0.4 ns.
     - Serious
     - An overlap of 150 to 500 ps and a pump mismatch under 2% at the locked vctrl.
     - Now: pfd bench prints the overlap and charge_pump bench the mismatch over vctrl, with ibias from the bias generator, at tt, ss_hot and ff_cold (334, 467 and 246 ps, at most 0.36%), and lock.phase_error_ps holds the result at all three.
   * - 15
     - Normalised by the whole T/8 step, a model with twice the bandwidth differed by only 16%.
     - Serious
     - Compare cycles 2 to 60 after the step, normalised by the largest transistor error in them.
     - Now: the agreement metric's unit tests, in which a model of twice the bandwidth scores over 20% over cycles 2 to 60 and over four loop time constants (``make test``), and the agreement bench (``benches/model/run agreement``), in CI at every corner. The bench now runs four time constants of the slowest band after the step, so its window is cycles 2 to N − 1 of that run.
   * - 16
     - Coverage counted vctrl beyond the monitor thresholds.
     - Minor
     - The line bench sweeps between the inner thresholds.
     - Now: the line bench runs each band at the inner thresholds of the bias ladder (``benches/line/run``).
   * - 17
     - The R.C spread of the timer leaves 5% of an 8 to 16 ns window.
     - Minor
     - A 7 to 17 ns window and a timer current that cancels part of the spread.
     - Now: missing_edge_detector bench at tt, ss_hot, ff_cold and the four crossings puts los 8.2 to 15.4 ns after the last edge (doc/blocks/bias.md, runs/gates_crossings.txt), and the gates bench reads 8.2 to 8.6 ns at ff_cold and 11.5 to 11.7 ns at tt.
   * - 18
     - Cold start counted three band reads where the worst is four.
     - Minor
     - The budget counts four.
     - Now: the model bench's cold starts from every preset band (``benches/model/run``).
   * - A
     - Adjacent bands of 217 to 425 and 383 to 750 MHz at 370 MHz: the slow band reads above on the guard and the fast band reads below, so the search tries a band twice and sets cal_fail although the slow band can lock.
     - Serious
     - The line bench clips each band's range to rates whose D(vmid)/T lies inside the guard's measured window before it computes coverage and overlap, and the model adds cold starts at band edges between 250 and 500 MHz.
     - Now: the line bench clips each band to the guard's measured window before coverage and overlap, and the model bench cold-starts at the band-edge rates (``benches/line/run``, ``benches/model/run``).
   * - B
     - A reference edge returning as the timeout expires can pass an open gate and be cut by clear into a pulse of 20% of a period.
     - Serious
     - The missing-edge detector arbitrates a returning edge against the timeout, so los is either absent or held for two periods. The output gate delays its reference path by about 0.8 ns, and clear closes both of its NANDs directly rather than through the flip-flop resets, so clear reaches the gate before a returning edge does.
     - Now: los_return bench (``benches/blocks/los_return.spice``), a row of the project's own configuration (los_return_pulse) at every corner, sweeping the return time across the detector's decision in bypass and locked modes at 250, 400 and 500 MHz. The three attempts are recorded in doc/blocks/los_return.md. Pending with the gate bench: the same sweep on the core's own taps. The arbiter's resolution time has no fixed bound, so a return closer to the decision than the sweep reaches is not covered; the arbiter bench (``benches/gates/arbiter``, by hand at tt, ss_hot and ff_cold) estimates that exposure as an MTBF.
   * - 19
     - The line's delay at vmid spread 2.55 times over process, supply and temperature, so the band search could not release at 250 MHz at ff_cold nor at 400 MHz at ss, 1.71 V, −40 °C.
     - Serious
     - The pull-ups mirror a diode fed by line_bias, whose current follows neither the pfet threshold nor vdd, and the band capacitors are sized so that every rate from 250 to 500 MHz has a band inside the guard's window with 10% to spare.
     - Now: the line bench at tt, ss_hot and ff_cold in CI and at the four crossings by hand (runs/line_crossings.txt) prints the spread (1.32 to 1.63 by band) and covers 250 to 500 MHz at every point. The guard-window margin is 6.9% at ss_cold and 8.6% at tt_passive_high, short of 10%, and is pending (line_window_margin). The lock bench locks at the three corners and, run by hand, at the four crossings (runs/core_crossings.txt).
   * - 20
     - Fed from the bias generator, the detector's timeout spread from 6.6 to 16.8 ns over the corners and crossings.
     - Serious
     - The timer current and trip point are fractions of vdd over res_high_po, so only R·C is left.
     - Now: missing_edge_detector bench, with its edge request held in a latch, at the three corners and four crossings (flag 8.3 to 15.5 ns), and the gates bench and los_return with the timer current from the bias generator. The gates bench also ran at the four crossings by hand (flag 9.3 to 15.3 ns, runs/core_crossings.txt).
   * - 21
     - The bypass output sat at 43.7% duty at ss_hot, from long-channel inverters in the gate's reference delay.
     - Serious
     - The delay is a chain of equal stacked minimum-length stages.
     - Now: the gates bench prints bypass_duty_pct at 250, 400 and 500 MHz at each corner (doc/blocks/outputs.md).
   * - 22
     - A slow band at a fast rate swallows the clock, so the guard and the PFD can see a stuck tap.
     - Serious
     - The line bench maps the taps that toggle, the model's guard decodes with that map, cold starts leave a swallowing band, and no bench aborts on one.
     - Now: the line bench's toggle map at 250 and 500 MHz, the model bench's cold starts from every band at 500 MHz. Pending: the line bench reads tap 0 alone in band 3 at 500 MHz at ss_hot and ss_cold, where the guard reads below (line_swallow_guard), and the transistor run at the worst case is not made (swallow_transistor_run).
   * - 23
     - The line block bench swept fixed voltages, not the ladder, and picked band 1 first for the lock point.
     - Minor
     - Sweep at the ladder's fractions of vdd, pick the band as the search does, clip to the guard's window.
     - Now: ``benches/blocks/delay_line.spice`` and the line bench use the ladder's fractions, and the loop filter is sized from the line bench's Kdl in the band the search picks.
   * - 24
     - c5 carried 1.8 fF more than the other receiver outputs, and the lock_guard bench fixed 400 MHz in its control block.
     - Minor
     - The PFD's two retiming clocks hang on one small inverter from c5, and the guard bench follows fref_mhz.
     - Now: the pfd bench reads c5's pin at 1.33 fF against 1.33 fF for a flip-flop clock pin at all three corners.
   * - 25
     - A reference that returns at the timeout can still cut a locked pulse, because los clears each gate asynchronously while its tap may be running and the detector's arbiter resolves with a time constant of about 200 ps at ss, 1.71 V, −40 °C.
     - Serious
     - los enters each gate as a synchronous disable, retimed by two regenerative flip-flops on the gate's own falling edges, a backstop at about twice the timeout closes a path stopped high, and the detector's mutual exclusion is built from the same fast element.
     - Now: the output gates retime en_tap with not los by two regenerative flip-flops on each tap's falling edges, reference_enable does the same for the shared reference path on refc, and the detector's backstop, armed by a stopped_high flag, clears a path only while its input is high. The return sweep (``benches/blocks/run los_return``) runs at every corner and at ss, 1.71 V, −40 °C at 250, 400 and 500 MHz (rows los_return_pulse and los_return_pulse_cold), the gates bench at 250, 400 and 500 MHz, and the arbiter bench at ss_cold gives the mutual exclusion a tau of 27.88 ps. pulse_limit freezes the pump on a pulse longer than t_lim, and the logic takes los through its reset synchronizer.
   * - 26
     - The kit dfrtn_1 that retimes each gate's enables resolves with a time constant of about 0.48 ns at ss, 1.71 V, −40 °C, so a mode change can make a part pulse.
     - Serious
     - Two stages of our own regenerative flip-flop, the first given a whole period.
     - Now: the retime bench (``benches/retime/run``) prints tau_ps, aperture_ps and mtbf_years at every corner, and the project's rows retime_mtbf and retime_mtbf_cold hold the MTBF to at least 1000 years at the three corners and at ss, 1.71 V, −40 °C (doc/blocks/retime.md). The gates bench at 500 MHz bisects en_tap onto a first stage's balance point and checks every pulse. Pending: retime_clock_edges (the MTBF with the product's own clock edges).
   * - 27
     - Spacing 8 (out8 to the next out1) runs 4.25 ps long at tt without mismatch, from gate 0's wiring, stage 0's CMOS drive and c0's extra guard pin.
     - Serious
     - A leading line stage, gate 0 wired as gates 1 to 8, and the same pins on c0 to c8.
     - Now: the spacing_nominal bench prints the systematic spacings at every corner, and the project's row systematic_spacing holds each within 1 ps of T/8. Pending: tap0_guard_clock (tap 0 can stop in a swallowing band above vmid, and the guard is clocked from c0).
   * - 28
     - The logic bench ran on parameter files measured before the detector, loop filter and divider changed.
     - Serious
     - Each file names its generator and a digest of circuits/, and the logic bench refuses a stale file.
     - Now: ``make test`` runs ``tests/cases/logic/test_parameters.py``, which keeps a stale file that must be refused, and ``make logic-parameters`` makes the three files again. The logic row in CI reads files with the present digest.
   * - 29
     - The model's bandwidth is a first-order pole rather than the loop's −3 dB, and its settled error lies on the other side of the transistors'.
     - Minor
     - Bandwidth and peaking from a small phase modulation of the model, and the static error traced to its cause.
     - Pending (model_bandwidth_3db).
   * - 30
     - Power is judged in locked mode only, and bypass is near the row.
     - Minor
     - Power in both modes on the lock bench, judged on the larger, and power given back.
     - Now: the power bench (power_modes) judges the worst of locked, bypass and hold at tt with layout-extracted kit cells and the logic, 9.759 mW, after the line's end stages and dummy pins gave power back.
   * - 31
     - At 250 MHz the closed loop does not settle to the lock bench's spread in bands 2 and 3.
     - Minor
     - One run without pauses and a finer step to find the cause.
     - Pending (loop_250mhz).

Review of the glitch-free change
--------------------------------

The change that carries findings 25 to 27 (regenerative flip-flop, retimed gates, backstop, leading stage, pulse_limit on the pump, the logic's los through its reset synchronizer) was reviewed before landing from the specification, the plan and a description of the change alone, with each case worked by hand and nothing simulated. The change has since landed, with the later steps in the design notes.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 26 36

   * - No.
     - Failing case
     - Severity
     - Fix
     - Status
   * - C1
     - clk_div8 stops with the reference, so a sequencer reset taken only from a two-flop sample of los misses a stop whenever no clk_div8 edge falls while los is high, and the locked state comes back with the old band.
     - Serious
     - A flag set by los at once and cleared only through the synchronizer after los falls.
     - Closed. The logic's gate synchronizer, cleared at once by los or rst_n, is that flag. The reset test's order check and the logic bench cover it.
   * - C2
     - After a stop low longer than twice the timeout, backstop rises with the first returning rising edge while the timer has not yet been recharged, and clears the open reference paths 0.2 to 0.6 ns into the pulse.
     - Serious
     - Arm backstop only for a reference that was high when los rose.
     - Closed. A stopped_high flag, loaded when los rises and cleared by refc's falling edges, arms backstop. The return sweep's case 5 stops low and returns 2 ns after the backstop timer's trip, and backstop must stay under 0.3 V there.
   * - C3
     - From the second returning edge the PFD drives the pump while the gates still pass that pulse, which matters when the reference returns at another rate.
     - Serious
     - Hold the PFD in reset from los until the sequencer's reset.
     - Closed. pd_en is gated by the same synchronizer. The model's return at another rate reads at least 47.75% with and without it, because line_bias delays the slide past the pulse.
   * - C4
     - Eighteen more clock buffers and thirty-six flip-flops clocked in every mode put bypass power over 10 mW.
     - Serious
     - One retiming pair on refc shared by the nine reference paths.
     - Closed in locked mode. 10.774 mW at tt on the lock bench at 3b91b02, then one reference retimer and one gated reference path shared by the nine gates, the gates' flip-flops clocked by the tap, and smaller output buffers: 9.832 mW on the lock bench at tt, and 9.902 mW in bypass on the power split bench (doc/blocks/power.md). Bypass is now judged on the power bench (finding 30).
   * - C5
     - t_lim has a floor but no ceiling, and a long t_lim shortens the pulses after a return just before the timeout.
     - Minor
     - Bound t_lim to about 1.9 to 3 ns, or time it from replica line stages.
     - Open (pulse_limit_ceiling). pulse_limit at 3b91b02 gives 1.97 to 3.72 ns over the corners and crossings.
   * - C6
     - The regenerative flip-flops power up in either state, so an output can carry refc and its tap together for two periods.
     - Minor
     - A power-on clear that acts only while the input is low, or a datasheet note.
     - Open (flop_power_up).
   * - C7
     - rst_n released 100 ns after the supply ramp ends the search in cal_fail at 500 MHz at ss, 1.71 V, before line_bias settles.
     - Serious
     - Hold rst_n low 2 µs after supply and reference.
     - Closed. The startup bench, runs/startup.txt.
