Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who had no part in it and read only the specification, the limits and the plan. Each finding below came with a failing case worked by hand, and the plan carries every fix. A second reading of the plan added the two cases at the end of the table. The last column says which test covers the finding today and which test is still to come, and with which part.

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
     - Now: lock bench (``benches/lock/run``) and the measurement test ``out2 with 19 whole cycles``. Pending with the logic: the recorded ``make startup`` run.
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
     - Now: c1 is sampled in lock_guard, and its block bench prints the code at 0.7T, T and 1.5T. The logic bench stretches band 3 to 5.45T at vmid and checks that the search leaves it for band 2 (``benches/logic/run``). Pending with the model bench: the boundary sweep and cold start from every band.
   * - 7
     - At D = T, c3 falls T/8 before the sampling edge, inside the kit setup time at slow corners, so lock reads as above.
     - Serious
     - A clock buffer chain sized to equal c3's setup margin and c5's hold margin, and a lock check without q3.
     - Now: lock_guard bench prints both margins at tt. Pending with the model bench and the corners.
   * - 8
     - A PFD enable retimed on c0 lands after c8 for D below 0.88T, pairing each reference edge with its own tap 8.
     - Serious
     - Two retiming flip-flops on the falling edge of c5, and the measured t_en in the model.
     - Now: pfd bench prints t_en, and the lock bench raises pd_en on a falling edge of c5. The logic bench releases each band at the bottom and at the top of the guard window, wherever that rate lies between 250 and 500 MHz, and checks that vctrl moves toward lock (``benches/logic/run``). Pending with the model: cold start at 500 MHz.
   * - 9
     - c0 carried about 10.8 fF against 3.8 to 5.6 fF elsewhere, putting 13 to 27 ps on the out8-to-out1 spacing.
     - Serious
     - Every receiver output carries the same pin set, real or dummy, with the guard's clocks behind one buffer.
     - Now: bietap_core gives c0 to c8 one PFD-type clock pin, one guard pin and one output-gate input pair each. Pending with the spacing bench.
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
     - Now: pfd bench prints the overlap and charge_pump bench the mismatch over vctrl at tt, and lock.phase_error_ps holds the result at tt. Pending with the corners.
   * - 15
     - Normalised by the whole T/8 step, a model with twice the bandwidth differed by only 16%.
     - Serious
     - Compare cycles 2 to 60 after the step, normalised by the largest transistor error in them.
     - Pending with the agreement bench and its unit test.
   * - 16
     - Coverage counted vctrl beyond the monitor thresholds.
     - Minor
     - The line bench sweeps between the inner thresholds.
     - Pending with the line bench.
   * - 17
     - The R.C spread of the timer leaves 5% of an 8 to 16 ns window.
     - Minor
     - A 7 to 17 ns window and a timer current that cancels part of the spread.
     - Now: missing_edge_detector bench at tt, ss_hot, ff_cold and the four crossings puts los 8.2 to 15.4 ns after the last edge (doc/blocks/bias.md, runs/gates_crossings.txt), and the gates bench reads 8.2 to 8.6 ns at ff_cold and 11.5 to 11.7 ns at tt.
   * - 18
     - Cold start counted three band reads where the worst is four.
     - Minor
     - The budget counts four.
     - Pending with the model: cold start from every preset band.
   * - A
     - Adjacent bands of 217 to 425 and 383 to 750 MHz at 370 MHz: the slow band reads above on the guard and the fast band reads below, so the search tries a band twice and sets cal_fail although the slow band can lock.
     - Serious
     - The line bench clips each band's range to rates whose D(vmid)/T lies inside the guard's measured window before it computes coverage and overlap, and the model adds cold starts at band edges between 250 and 500 MHz.
     - Pending with the line bench and the model.
   * - B
     - A reference edge returning as the timeout expires can pass an open gate and be cut by clear into a pulse of 20% of a period.
     - Serious
     - The missing-edge detector arbitrates a returning edge against the timeout, so los is either absent or held for two periods. The output gate delays its reference path by about 0.8 ns, and clear closes both of its NANDs directly rather than through the flip-flop resets, so clear reaches the gate before a returning edge does.
     - Now: los_return bench (``benches/blocks/los_return.spice``), a row of the project's own configuration (los_return_pulse) at every corner, sweeping the return time across the detector's decision in bypass and locked modes at 250 and 400 MHz. The three attempts are recorded in doc/blocks/los_return.md. Pending with the gate bench: the same sweep on the core's own taps. The arbiter's resolution time has no fixed bound, so a return closer to the decision than the sweep reaches is not covered.
