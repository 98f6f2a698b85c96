# Control logic

bietap_control (rtl/bietap_control.sv) is the DLL's sequencer and register block, clocked by clk_div8. From reset it presets vctrl to vmid and walks the bands from the CTRL start band, reading the lock guard at vmid in each. In the first band whose guard code lies in the window it releases the loop, lets it settle, and confirms lock on the guard and the vctrl monitor before it opens the output gates. Once locked it keeps watching both, and it drops the outputs and searches again when either reports a loss of lock. Nothing that changes the line (band, preset, a rising pd_en) moves while an output gate may be open. rst_n and los only stop the loop, by dropping pd_en at once.

The figures here come from RTL simulation in Icarus, from synthesis with Yosys, and from the logic bench, where the Verilated logic runs inside the loop model with parameters measured on the schematic. None comes from an extracted layout.

## Ports

| Port | Direction | Meaning |
|---|---|---|
| clk | in | clk_div8 |
| rst_n | in | external reset, asserted asynchronously, released through a synchronizer |
| los | in | loss of reference, asynchronous |
| q1, q2, q3, q5, q6 | in | lock guard outputs, each through a two-flop synchronizer |
| vc_low, vc_high | in | vctrl monitor outputs, each through a two-flop synchronizer |
| band[1:0] | out | line band, 0 fastest and 3 slowest |
| preset | out | vctrl preset to vmid |
| pd_en | out | PFD enable |
| hold | out | pump freeze |
| inner | out | monitor thresholds, high for the inner pair |
| en_tap, en_ref | out | output gate enables, never high together |
| locked, cal_fail | out | status pins, also in STATUS |
| reg_addr[1:0], reg_wdata[7:0], reg_write | in | register port in the clk_div8 domain, written on the rising edge |
| reg_rdata[7:0] | out | read data of the register at reg_addr, combinational |

The port order of the module is exactly the order of this table: clk, rst_n, los, q1, q2, q3, q5, q6, vc_low, vc_high, band, preset, pd_en, hold, inner, en_tap, en_ref, locked, cal_fail, reg_addr, reg_wdata, reg_write, reg_rdata. The module has one parameter, PRESET_WAIT (default 6), the preset wait in cycles.

## Registers

| Address | Register | Bits | Field | Reset | Access |
|---|---|---|---|---|---|
| 0 | CTRL | 0 | enable | 1 | read, write |
| | | 2:1 | mode (0 locked, 1 bypass, 2 hold, 3 acts as locked) | 0 | read, write |
| | | 3 | band_force | 0 | read, write |
| | | 5:4 | band (start band, or the band when forced) | 1 | read, write |
| | | 6 | relock | 0 | write 1 to restart, reads 1 while the restart is pending, self-clearing |
| | | 7 | reserved | 0 | reads 0 |
| 1 | STATUS | 0 | locked | 0 | read |
| | | 1 | cal_fail | 0 | read |
| | | 2 | los_seen | 0 | read, sticky, write 1 to clear |
| | | 4:3 | band (the band pin) | 1 | read |
| | | 7:5 | state (see States) | 0 | read |
| 2 | SETTLE | 7:0 | cycles from release to the first check (values below 3 act as 3) | 12 | read, write |
| 3 | LOCKCNT | 7:0 | consecutive good samples that declare lock (0 acts as 1) | 16 | read, write |

CTRL reads 0x11 after reset. A CTRL write restarts the sequencer when it changes enable or band_force, changes band while band_force is set, or sets relock. Other CTRL writes (a new mode, or a new start band without band_force) take effect without a restart, and a new start band is used at the next search. Only rst_n clears the registers. los leaves them as they were.

## States

| Code | State | Pins | Leaves |
|---|---|---|---|
| 0 | IDLE | safe state | to PRESET when enable is high |
| 1 | PRESET | preset high, pd_en low, inner high | to READ after PRESET_WAIT cycles |
| 2 | READ | as PRESET | after four guard samples, to SETTLE (window), to PRESET in the next band (above or below), or to FAIL |
| 3 | SETTLE | preset low, pd_en high, inner high | to CONFIRM after SETTLE cycles |
| 4 | CONFIRM | as SETTLE | to LOCKED after LOCKCNT good samples, to PRESET in the next band, or to FAIL |
| 5 | LOCKED | inner low, the mode's enable, hold in hold mode | to DISABLE on loss of lock |
| 6 | FAIL | cal_fail, preset high, pd_en low, outputs off | only on a restart, rst_n or los |
| 7 | DISABLE | enables low, the rest as they were | to PRESET (or IDLE when enable is low) once both enables have been low for two cycles |

The safe state is outputs off, preset high, pd_en low, hold low, inner high and band 1. It is the reset value of every pin.

## Search, release and lock

The guard is read on two decodes. At vmid, during READ, a sample is above when any of q1, q2 and q3 is high, in the window when it is not above and both q5 and q6 are high, and below otherwise. Four samples are taken, and the band is released only if all four read the window. Any above sample moves the search to the next faster band (band − 1), and otherwise any below sample moves it to the next slower one (band + 1). Band 3 is the exception: there a below reading moves the search to band 2 if band 2 has not been tried, because a line stopped in band 3 can leave its taps low and read below as a line that is too fast does. A reference truly below the range then reads below in band 2 as well and ends in FAIL one step later. A move presets vctrl again in the new band and starts a new read. The start band and every band moved to are marked as tried, and a move that would leave the range 0 to 3, reach a band already tried, or change a forced band ends the search in FAIL with cal_fail set.

The release lowers preset and raises pd_en on the same edge, with inner still high. After SETTLE cycles the guard is judged on the lock decode (q1 and q2 low, q5 and q6 high). q3 is left out from here on, because at lock c3 falls only T/8 before the guard samples it. A sample is good when the guard is on the lock decode and both monitor outputs are low. In CONFIRM:

- vc_high moves the search to the next slower band and vc_low to the next faster one, with the same checks as a move from READ. Both at once end in FAIL.
- A guard sample off the lock decode restarts the count. A second such sample in the same confirmation ends the release, and the search moves by the search decode of that sample (above to the faster band, otherwise to the slower one).
- LOCKCNT good samples set locked, take inner low for the outer thresholds and open the outputs, all on one edge.

In LOCKED each sample is judged the same way. A monitor output, or two guard samples off the lock decode in a row, clear locked and the enables on one edge. Two cycles later the search starts again from the band the loop was locked in, with the tried marks cleared. A restart from CTRL (relock, enable, band_force) starts from the CTRL band instead.

For example, with the start band reading below, band 2 reading the window but running out of range at the slow end, and band 3 locking, the sanity testbench sees band 2 preset 15 cycles after rst_n is released, its release at cycle 25, the preset of band 3 13 cycles later at cycle 38, and locked at cycle 76.

## Modes and output gates

An enable rises only after both enables have been low for two whole cycles. In LOCKED the target enable follows the mode, so entering bypass drops en_tap on the edge after the CTRL write and raises en_ref two edges after that, and leaving bypass runs the same steps the other way. The loop keeps tracking throughout, because pd_en and preset do not change. Outside LOCKED both enables stay low in every mode, so bypass carries refc only while the loop is locked.

hold is high only in LOCKED with mode set to hold. Any path out of LOCKED drops it on the same edge as the enables, and a search or release always runs with hold low, whatever CTRL holds.

## Reset and loss of reference

Three synchronizers make the resets.

| Chain | Cleared by | Clears | Released |
|---|---|---|---|
| gate_sync, four flops, of which halt_meta is the first and gate_run_n the last | rst_n low or los high, at once | en_tap, en_ref, locked, cal_fail, the closed-gate count, and pd_en through an AND with the sequencer's own pd_en | fourth edge after both are released |
| seq_meta, seq_wait, seq_run_n | rst_n and los, both through halt_meta | the sequencer, its pins (band, preset, pd_en, hold, inner) and the input synchronizers | fourth edge after both are released |
| reg_meta, reg_run_n | rst_n low, at once | the registers and los_seen | second edge after rst_n is released |

An external reset drops the enables, the status pins and pd_en at once. halt_meta captures even a pulse shorter than a cycle, and the sequencer takes its reset from it through seq_meta and seq_wait, so band and preset move on the third rising edge after rst_n falls. That is at least two whole cycles (16 reference periods) after the gates were told to close, which is more than any gate needs. With rst_n falling just before an edge the wait is 2.0 cycles, and with rst_n falling mid-cycle it is 2.5. For example, in the logic bench at 258.9 MHz at tt (a 30.9 ns clk_div8 period), a reset 0.1 ns before an edge moves the line 61.9 ns after the enables dropped, and a reset mid-cycle 77.2 ns after. The first version took the reset one flop earlier and moved the line after only one to two cycles (see the design notes, Control logic).

With the clock stopped at the time, halt_meta holds the reset until the clock returns, and the sequencer is then reset on the third edge. The gate chain is one flop longer than the sequencer's for this case, so that the gate domain never clocks the sequencer's state into locked or the enables before the sequencer has seen its reset. Both leave reset on the fourth edge.

los drops the enables, the status pins and pd_en at once, exactly as rst_n does, and it reaches the sequencer only through the same path, halt_meta, seq_meta and seq_wait. clk_div8 stops with the reference, so halt_meta holds the reset through the stop, and band, preset, hold and inner move on the third clk_div8 edge after the reference has returned. By then each output gate has taken its disable on its own falling edges and closed. The output gates do not clear on los. They pass whole pulses of the returning reference until the disable reaches them, and the line must hold still while they do. An earlier version cleared the sequencer directly from los, so band and preset moved while the gates still passed returning pulses, which shortened them (Loop model, section Pulses after a loss of reference). hold stays high through a stop in hold mode, which does no harm because los freezes the pump itself.

The output pin pd_en is the sequencer's registered pd_en ANDed with gate_run_n, so it falls with rst_n or los and cannot rise again before the sequencer has taken its reset. We do not wait for the gates here, because a falling pd_en only resets the PFD, which stops the pump and never shortens an output pulse. Without the AND, pd_en stayed high until the sequencer's reset, and only los and the pulse limiter held the pump. los falls a few hundred picoseconds after the third returning rising edge (the detector's release count at every corner), and a far gate closes only on its second falling edge after the return, which comes later than that when D is longer than a period. So the PFD could drive the pump while a gate still passed a returning pulse. When the reference came back at another rate those pump pulses were long. For example, locked at 250 MHz (D = 4 ns) and back at 500 MHz, each returning c0 meets a c8 about 2 ns late, and the line's delay would slide under the pulse still in it. gate_run_n rises on the fourth edge after the release, one edge after the sequencer's reset, when the sequencer's own pd_en is low. It changes on a clock edge only to rise, while the sequencer's pd_en is low, so the AND cannot glitch high. A low glitch would only reset the PFD once more.

Because clk_div8 stops with the reference, los also sets los_pending asynchronously, which holds it until the first edge after los falls. From there los_seen is set through a two-flop synchronizer and stays set until a 1 is written to STATUS bit 2 or rst_n is asserted. When edges return, the sequencer leaves reset on the fourth edge after los falls and starts the search from the CTRL band.

## Timing of a cold start

rst_n must be held low for at least 2 µs after vdd is within its range and the reference runs, and every time in this section is counted from its release. The logic does not wait for line_bias, whose top reference settles through 200 kΩ and 1 pF (0.31 µs at ss_hot with high passives, fitted to vtop in a startup bench run with a 100 ns hold on the circuits of a9f0c0e, schematic), and a line read before then runs slow. At 500 MHz at ss, 1.71 V, where band 0 alone holds the rate and its delay at vmid lies only a few percent under the guard window's top, band 0 then reads above and the search ends in cal_fail. On the startup bench that happens with a release 0.1 or 0.5 µs after the supply ramp at 125 °C and −40 °C, a release after 1 µs locks there, and one after 2 µs locks at both temperatures at 250 and 500 MHz (schematic, runs/startup_hold.txt and runs/startup.txt). 2 µs is 6.5 time constants of that filter, against 3.2 at 1 µs.

The chosen values are PRESET_WAIT = 6 cycles, SETTLE = 12 and LOCKCNT = 16. The guard and monitor reach the state machine through two flip-flops, so the sample used on an edge was taken from the line two cycles earlier.

- Preset wait. vmid settles to 10 mV within 39.6 ns after a preset from vdd at tt (bias_generator bench, 0.54 pF filter). The first guard sample that a read uses was taken 5 cycles after the band and preset changed, which is 80 ns at 500 MHz and 160 ns at 250 MHz. The settling at ss_hot and ff_cold has not been measured.
- SETTLE. The first check uses the loop as it was 11 cycles (88 reference periods) after the release. With the specification's lowest loop bandwidth of 4 MHz at 400 MHz, the error shrinks by 2π·4/400 = 0.063 of itself every reference cycle (the ratio does not depend on the rate for a given Kdl, Icp and C), which is e^−5.5 over those 88 periods.
- LOCKCNT. Sixteen good samples hold the guard in the lock decode and the monitor quiet for 128 reference periods before the outputs open.

| Step | Cycles |
|---|---|
| rst_n release to the first preset (four synchronizer edges, then one to load the start band) | 5 |
| Band read (preset wait and four samples) | 10 |
| Failed release (SETTLE, then the first sample) | 13 |
| Release to locked (SETTLE and LOCKCNT) | 28 |

| Case | Cycles | 250 MHz | 400 MHz | 500 MHz |
|---|---|---|---|---|
| Start band in the window, locks at once | 43 | 1.38 µs | 0.86 µs | 0.69 µs |
| Worst case with the designed band coverage: four reads and one failed release | 86 | 2.75 µs | 1.72 µs | 1.38 µs |
| Bound of the logic: four reads, three failed releases and each release stretched by one bad guard sample | 221 | 7.07 µs | 4.42 µs | 3.54 µs |

The second row is the case that the bands are designed for. Adjacent bands bracket every rate inside their inner ranges, so a second failed release in the same direction cannot happen, and the worst case is the start band at one end of the four and a failed release in the third band read. It is 7 cycles longer than the 79 cycles of the cold-start budget, because the preset wait is 6 cycles where the budget counts 3 for it and the reset synchronizers take one edge more, and it stays within the specification's 5 µs. The third row is what the state machine itself allows, and it needs both a coverage hole and bad guard samples during confirmation. The specification's cold-start row is judged in the model bench, and the logic bench checks that every one of its cold starts locks within 5 µs of the release.

## Logic bench

The logic bench closes the logic's loops around the loop model. model/logic_bench.cpp builds the Verilated bietap_control into the event-driven model (the same model as the model bench, with the same tuning tables, pump, PFD, guard, monitor, detector and gates) and runs a set of cases at tt, ss_hot and ff_cold, each from the parameter file that the model bench wrote at that corner. The three files are committed in tests/cases/logic/ as generated copies, and `make logic-parameters` makes them again. Each names its generator and carries a digest of circuits/, and the bench fails before running any case when a file is missing, has no digest or a digest that differs from circuits/ as they are (tests/cases/logic/README.md). Every case starts from rst_n, runs a reference into the model and plays its steps (register writes, stops of the reference, rst_n, a drift of the line) against the running loop. A case is a miss when any of its checks fails, and every miss is listed by case and check on stderr and in logic.log.

The bench prints two figures.

| Figure | Meaning | Limit |
|---|---|---|
| logic.failures | failed checks over all cases and corners, each check counted once a case | 0 |
| logic.cases | cases run | at least 10 |

### Checks in every case

These are checked after every clk_div8 edge and every asynchronous event (rst_n and los), from the third clock of the first reset on. Before that the sequencer has not seen a reset and its state is only the simulator's.

- en_tap and en_ref are never high together, and neither is high unless locked is.
- An enable rises only after both have been low for two clk_div8 cycles.
- band, preset and a rising pd_en change only while both enables are low and have been for two clk_div8 cycles (16 reference periods), whether a search, a register write, rst_n or los moves them. pd_en may fall at once under rst_n or los.
- pd_en is low whenever rst_n is low or los is high, and it does not rise again until the sequencer has been seen in IDLE after both were released.
- preset and pd_en are never high together.
- hold is low whenever STATUS shows a search state (PRESET, READ, SETTLE or CONFIRM), and it rises only while locked.
- cal_fail keeps locked and both enables low.
- Whenever locked is high, the model's phase error is under 30 ps. This one is checked on every reference cycle, on c8 minus c0 with each c0 paired to its nearest c8.

### Cases

Each case runs at every corner. The model's cold-start rates are 250 and 500 MHz and, for every band, the rates at which its inner thresholds or the ends of the guard window (0.8T and 4T/3 at vmid) hold the period, each taken 0.5% to either side.

| Case | Runs at each corner | Checked besides the above |
|---|---|---|
| Cold start | the model's cold-start rates and 400 MHz, from each start band 0 to 3 (68 to 84 runs) | the search starts in the CTRL band, locked within 5 µs of the release, still locked 1 µs later, and D/T within 0.1 of 1 (no harmonic) |
| Unreachable reference | a rate where band 0 at vmid is 1.6T and one where band 3 at vmid is 0.7T, each from band 0 and band 3 | cal_fail set and held with preset high and pd_en low, STATUS in FAIL, never locked, the enables never high and no output pulse at all |
| Loss and return | 250, 400 and 500 MHz, the reference stopped high or low for 200 ns after lock | los raised within 20 ns of the last edge, locked and the enables low under los, relocked within 5 µs of the return, los_seen in STATUS |
| Hold across a stop | 400 MHz | hold rises in lock, vctrl does not move in 1 µs of hold, hold stays high under los until the sequencer's reset after the return, the loop relocks after the return, and hold returns once it is locked |
| Hold during a search | 400 MHz, hold written while the search runs, then a relock with hold set | hold stays low until locked and rises after, the relock drops lock and hold and locks again |
| Reset while locked | the rate at which band 3, 2 or 0 holds T at vmid, the first of them between 250 and 500 MHz, searching from that band (band 3 at tt and ff_cold, band 0 at ss_hot), with rst_n mid-cycle or 0.1 ns before an edge | locked away from the reset band, the enables, locked and pd_en fall at once, band and preset keep their values at that instant, CTRL and SETTLE read their reset values at once, the reset values reach band, preset, pd_en and hold within four clocks, and the loop locks again after the release |
| Bypass | 250, 400 and 500 MHz | en_ref rises in bypass and en_tap again after it, locked stays high throughout, and no output pulse is shorter than 40% of a period |
| Drift | 250, 400 and 500 MHz, every line delay scaled to 1.05 or 0.95 over 4 µs after lock, then 4 µs more | locked never falls and en_tap stays on |
| Band at 5.45T | band 3 stretched until its delay at vmid is 5.45T, at 500 MHz and at the rate where band 2 at vmid holds T (clipped to 250 to 500 MHz) | the search starts in band 3 and moves to band 2, locks in a faster band, and not on a harmonic |
| Release at the window edges | each band at the rate where its vmid delay lies 0.005T inside the bottom or the top of the guard window, as the guard's measured offsets place it, wherever that rate is between 250 and 500 MHz (five runs at tt and ff_cold, three at ss_hot) | the release happens in the start band, vctrl has moved from vmid in the direction that brings D to T by the end of SETTLE, and the loop locks within 5 µs and not on a harmonic |
| Registers | 400 MHz | reset values of CTRL, SETTLE and LOCKCNT, STATUS in lock, SETTLE and LOCKCNT written and read back, relock reading back while pending and clearing itself, the lock confirmed no sooner than SETTLE plus LOCKCNT cycles after the release, enable low parking the loop in IDLE with preset high and the outputs off, a forced band restarting the search and locking in that band, SETTLE and LOCKCNT kept through los, and los_seen kept on a write of 0 and cleared by a write of 1 |

The window edges depend on the rate through the guard's offsets, because the flip-flops take their data 30 to 42 ps before c0 at tt. The release points at tt come out at 0.788T to 0.791T near the bottom and 1.288T to 1.301T near the top, where the nominal window is 0.8T to 4T/3.

### Results

`benches/logic/run`, through `signoff sim signoff/bietap.toml logic --corner tt` (the bench has no corners of its own, and the corner given is only a label), at commit 0c4c8f6 with pd_en held low from los until the sequencer's reset, on the parameter files that `make logic-parameters` wrote again at that commit (unchanged from commit 811bbed, circuits digest ac93e06e9d91):

| Corner | Cases | Failed checks |
|---|---|---|
| tt | 115 | 0 |
| ss_hot | 97 | 0 |
| ff_cold | 115 | 0 |
| Total | 327 | 0 |

ss_hot runs fewer cases because more of its band-edge rates lie outside 250 to 500 MHz. The whole run took 6.9 CPU seconds. The loss cases check the flag, the enables, the order of band, preset and pd_en behind the enables, and the relock, not the pulse widths, which the model bench judges (at least 47.75% at every corner with these files, Loop model, section Pulses after a loss of reference). The module of the last version, with pd_en held up through los, fails 36 of the 327 cases, which are every loss case, the hold across a stop, both resets while locked and the register case at each corner (a copy of rtl/ and model/ with only rtl/bietap_control.sv taken from commit 3c054b4). `make -C model logic` builds the bench and runs it the same way.

The bench refuses to run when model/build/logic_bench is older than the RTL or any model source it is built from, so it never judges a stale build. Because it does not build anything itself, the logic fault's entry rebuilds it (`make -C model build/logic_bench`).

### Logic fault

tests/faults/logic_reset_wait.patch takes seq_wait out of the sequencer's reset chain, as the sequencer was first written. On a copy of rtl/ and model/ at commit 9b1e2b2 with the patch applied, built with `make -C model build/logic_bench` and run on the three parameter files of that commit, the bench gave failures = 6 over 327 cases, where the tree as it is gives 0. The six are the two reset-while-locked cases at each corner. At tt (267.5 MHz) band and preset moved 44.9 ns (mid-cycle) and 30.0 ns (just before an edge) after the enables dropped, against the 59.8 ns that two cycles take. The loss cases do not catch it, because the enables drop at los and the sequencer moves only after the reference has returned, many cycles later.

Four more copies of the module, built the same way but not kept as faults, were each caught. They ran on an earlier set of the three corners' parameter files, to which two neutral pulse rows were added so that the current parser reads them (332 cases):

| Copy | Failed checks | Caught by |
|---|---|---|
| hold high in every state when CTRL asks for it | 24 | hold during a search, hold only in lock, and the phase error while locked after a search with the pump frozen |
| the closed-gate wait cut to one cycle | 15 | the enable and band order checks |
| q1 left out of the search decode | 12 | band at 5.45T, read as below from band 3 |
| the search direction reversed | 178 | cold starts, losses, drifts and band at 5.45T that never lock |

## Design review findings

| Finding | How the logic meets it | Covered by |
|---|---|---|
| 1, the logic's sequence outlasts the lock run | The best cold start is 43 cycles (0.86 µs at 400 MHz), so the closed-loop benches go on driving the logic pins. | Sanity testbench timing, and the logic's search on the search blocks from a supply ramp in the recorded `make startup` run (runs/startup.txt), which leaves the output gates out. |
| 6, the guard read a very slow line as fast | READ uses above = q1, q2 or q3, window = not above with q5 and q6, below otherwise, over four samples. | Sanity testbench (below, window and above codes in every direction), the logic bench's band at 5.45T. |
| 7, no setup margin on q3 in lock | CONFIRM and LOCKED judge q1, q2, q5 and q6 only. | The sanity testbench's guard reads q3 high in lock, and a copy of the module with q3 in the lock decode failed it. |
| 8, the PFD release raced tap 8 | pd_en rises only at a release, on the edge where preset falls, and never while preset is high. The retiming on c5 is in the PFD, and t_en is in the model. | Sanity testbench, the logic bench's releases at both ends of the guard window and its cold starts at 500 MHz. |
| 10, a lock near a band edge fell over with drift | inner stays high through search, release and confirmation, and falls on the edge that sets locked. | The logic bench's 5% drift either way at 250, 400 and 500 MHz. |
| 11, an external reset made runts | Every restart goes through DISABLE and waits two cycles with both enables low. rst_n drops the enables at once and the sequencer on the third edge after. | The logic bench's order check on every clock and its reset-while-locked cases, the sanity testbench, the reset bench, and the logic fault. |
| 12, los had no minimum width | The logic needs none. los clears the enables asynchronously, halt_meta holds it for the sequencer's synchronizer and los_pending for los_seen. | Sanity testbench (los with the clock stopped), the reset bench, the logic bench's loss cases. |
| 13, hold survived a restart | hold is high only in LOCKED, and it is a sequencer pin, so los and rst_n clear it too, through the sequencer's synchronizer. | The logic bench's hold across a stop and hold during a search, under the phase-error invariant. |
| 18, the cold start has four band reads | The budget above counts four reads and the failed release. | Timing table above, and the logic bench's cold starts from every band. |

## Checks

| Check | Command | Result |
|---|---|---|
| Lint | `verilator --lint-only -Wall`, in `make rtl` | clean, no waiver |
| Synthesis to sky130_fd_sc_hd (tt, 25 °C, 1.8 V Liberty) | `make rtl` (rtl/synth.tcl) | 386 cells, of which 89 flip-flops (76 dfrtp_1, 10 dfstp_1, 3 dfxtp_1 in the sequencer's synchronizer), 4083 µm², no latch |
| Sanity testbench (benches/reset/sanity_tb.sv) | `make rtl` | 117 passed, 0 failed |
| Reset test (benches/reset/reset_tb.sv) | `signoff sim signoff/bietap.toml reset --corner tt` | unknown_outputs = 0 over 120 scenarios |
| Logic bench | `signoff sim signoff/bietap.toml logic --corner tt` | failures = 0, cases = 327 |

The synthesis fails on any latch cell, and it runs Yosys's `check -assert` before mapping, because read_slang turns an incompletely assigned always_comb into a combinational loop rather than a latch. The lpflow and probe cells are kept out, as in the kit's own flow.

The reset test runs every order of the four events rst_n falling, rst_n rising, los rising and los falling (rst_n alone, los alone and the six interleavings), from power-up and from lock, with the clock running or stopped through the events, with the events half a nanosecond before a rising edge or mid-cycle, and with 16 ns or 96 ns between them. A power-up without rst_n is left out, which leaves 120 scenarios. While rst_n is low or los is high, en_tap, en_ref, locked and cal_fail are sampled every nanosecond. From the third rising edge after the last release every output is sampled half a nanosecond after each clock edge for 150 cycles, with reg_addr stepping through all four registers. Each output of a scenario that was ever X or Z counts once. The bench also fails when a scenario started from lock was not locked, when any scenario did not lock again, or when band, preset or pd_en moved out of order. In order means that band, preset and a rising pd_en move only after both enables have been low for two cycles, that pd_en is low 0.1 ns after rst_n falls or los rises, and that pd_en does not rise while the sequencer has yet to take its reset (seq_run_n low after both were released). With the sequencer cleared directly by los, as two versions ago, the order check failed 44 of the 120 scenarios, and with pd_en held up through los, as in the last version, it fails all 120.

The sanity testbench drives the guard and monitor by hand through a normal search, vc_high and vc_low after a release, five kinds of cal_fail, band 3 reading below and leaving through band 2, loss of lock by the guard and by the monitor, bypass and hold changes, relock, enable, forced bands, reset while locked (mid-cycle and just before an edge), and los with the clock stopped, where band and preset must hold through the stop and move on the third edge after the clock returns, while pd_en falls at once and stays low throughout. It counts the edges of each step, and it checks at every change of band, preset or a rising pd_en that both enables had been low for two cycles, after a reset or los as after any other restart, and that pd_en is low 0.1 ns after every rst_n or los event. The module of the last version, with pd_en held up through los, fails 7 of its checks, and the present module without the band-3 exception fails the 2 checks of band 3 reading below (167 checks in all). Copies of the module as first written, with faults planted (no wait before a change, a reset synchronizer one stage short, hold outside lock, en_ref without the gap, q3 in the lock decode, one bad sample losing lock, no tried marks in either direction, SETTLE ignored, los_seen never set, registers cleared by los), each failed it. They have not been run again since the reset chains changed.
