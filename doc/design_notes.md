# Design notes

These notes keep what went wrong on the way to a locking loop, with its cause and its fix, and the measured figures that the sizes rest on. Each block's own design and figures are in doc/blocks/. Every figure here is from the schematic with junction areas and estimated wire loads, and names the command that made it.

## Closing the loop

The blocks were designed in parallel against the port orders and interface levels of the plan, each on its own testbench, and the loop was then closed on transistors in one step. We did not close the loop on behavioural stand-ins first. The first closed run (`benches/lock/run` at tt, band 1) locked from 468 ps of preset error within about 80 ns, so no stand-in was needed to find a fault, and none was written.

| Symptom | Cause | Fix |
|---|---|---|
| The loop filter's first 0.3 pF gave an estimated bandwidth of 18 MHz at tt, well above the 10 MHz design point. | It was sized from a hand estimate of Kdl = 1.6 ns/V. The delay_line bench measured 4.24 ns/V at the 400 MHz lock point (band 1, vctrl 0.823 V). | C = Kdl·Icp·fref/(2π·10 MHz) = 0.54 pF, from the measured Kdl and Icp = 20 uA. |
| The vctrl, band, bias, threshold, refc, ip, in, up and dn nets carried their estimated wire load twice. | bietap_core.spice added a route load to nets that the driving block already loads in its own file. | The core now loads only the tap-receiver outputs c0 to c8 (10 fF each for the route to the PFD, guard and gates), freeze and los. |
| A 35 ns open-loop run of the core at a T/200 step took about 70 s of CPU, which would have put one lock bench near 20 CPU minutes a corner. | ngspice's default sparse solver on a circuit of about 1800 MOSFETs. | The lock decks use KLU for the transient (`.option klu`), and the same deck then took 36 s. KLU is not used for `.noise`. |
| On a host about five times slower than the one in runs/ci.txt, a clean-clone CI ran the lock bench past its 30 minutes. | Seven open-loop runs of 10 periods each, and a 400 ns lock run at T/200 that went on for about 120 periods after the error had settled. | One open-loop run steps the band from 0 to 3 at vmid, one more run at vin_low gives the gain, and the lock run checks every 8 periods from 48 periods after release on and stops once the errors of the last 20 cycles lie within 1 ps. At most 12 checks are made. |
| With the line's bias converter in the core, a lock run cut 40 periods after release read locked = 0 at tt with a phase error of 4.08 ps. | The loop now overshot by 15.5 ps and came back over another 25 cycles, so the 20 measured cycles still drifted by more than 2 ps. | The lock run's length follows its own settling check (above) instead of a fixed count. |
| The lock bench then took 1163 CPU s at tt and 1562 at ss_hot on the shared machine, against the 10 CPU minutes a corner that the CI budget gives it, and ran out of time at ff_cold. | The band run gave every band five periods, the gain and preset runs ran seven, all open runs kept every node vector, and the closed run used a T/200 step. Every ngspice start also costs about 23 CPU s of parsing and operating point on the core. | The band run gives four periods a band and five to band 3, and the gain run stops a quarter period after its edge can have reached tap 8. Both run at T/50. The preset run is gone, because the closed run measures its own preset error before release. The closed run steps at T/100 and checks every 2 periods from 40 periods after release. Every deck keeps only the nodes that it writes. |
| pd_en was to be placed by pausing the closed run, reading the last c5 edge and moving the pd_en source with `alter` before `resume`. | In a small RC deck tried first, ngspice 45 did not go on with the transient after an `alter` at a pause, and its data ended there. | The enable time is taken before the run from the phase of c5 in the two open runs, and the bench checks afterwards where pd_en crossed. |
| A maximum step of T/50 on the whole core put D 6 ps and T/20 9 ps away from a T/200 run, while T/100 stayed within 1.3 ps and cost a third less CPU than T/200 (10 ns open runs at tt). | The truncation error control lets the step grow through the start of an edge. | The open runs, which only choose the band and the preset, use T/50. The closed run, whose phase error is a figure of the specification, uses T/100. A tighter trtol at T/20 was as accurate as T/100 but no cheaper. |
| In the CI run recorded in runs/ci.txt the lock bench took 13 to 22 CPU minutes a corner, against the 10 that the CI budget gives it. | Each of its three ngspice runs loaded the core's netlist anew (about 12 CPU seconds each), and the band run always stepped through all four bands, 17 periods. | The band and gain runs share one ngspice in pipe mode. The band run pauses after each band and ends at the first band whose D reaches T or whose clock does not reach tap 8, because D rises with the band and no later band can be nearer T. That is two bands at tt and ss_hot and three at ff_cold. The gain run ties vctrl through 1 ohm to the core's own vin_low tap with preset low, since an .ic cannot change between runs of one ngspice. |
| Device bypass (`option bypass=1`) in the open runs saved about a fifth of their CPU and moved D by 0.4 to 8 ps at tt and ss_hot, but at ff_cold the operating point came out with vctrl at 0.917 V under preset, 77 mV above vmid, and band 0 read 855 ps against 1853 ps without bypass. | With bypass a device keeps its last evaluation while its terminals move less than the tolerances, and through gmin stepping that let the operating point settle on a false solution. | No lock deck uses bypass. |
| A closed run at T/50 with bypass, tried for its CPU, scattered the error of single cycles by 1 to 2 ps and held it near 11 ps for 15 cycles at tt, where the run at T/100 without bypass falls through 11 ps in two cycles. | Not separated between the step and the bypass. The loop model's agreement runs saw the same with each change alone. | The closed run keeps T/100 without bypass. |
| The closed run ended only once its last 20 errors lay within 1 ps, and in an earlier run at ss_hot the spread sat at 1.0 ps for three checks. | A spread of 1 ps over 20 cycles is near what the step and the slow settling leave. | The run checks every period from 30 periods after release and stops once the mean of the later ten of the last 20 errors is within 0.5 ps of the mean of the earlier ten, a quarter of the lock condition, and the 20 lie within 3 ps. |
| With a check every period the error turned after the main settling and crept by 0.03 to 0.12 ps a cycle (from 0.5 to 0.9 ps at tt and from −1.6 to −4.0 ps at ff_cold), and phase_error_ps read 0.98 ps at tt against 1.83 ps in the CI run. | Each check pauses the run on a breakpoint, and ngspice goes on from it with a backward Euler step and short steps. The checks sat T/8 after c0 rose, where c1 switches and the PFD's pulses are on, so every pause moved the pump's charge. | The checks now sit 0.4375 T later, between the c4 and c5 edges. The error then stays at 1.8 to 1.9 ps at tt from 40 periods after release and at 2.2 to 2.3 ps at ss_hot, and the bench reads 1.99 and 2.47 ps where the old phase gave 0.98 and 3.42 ps. The power moved too, 8.777 against 8.690 mW at tt. The old bench paused at the same phase every second period, so the CI run's figures carry part of the same error. No run without pauses has been made to confirm the new phase. |

The band is chosen as the search would choose it. One open-loop run at vmid (preset high, pump frozen, PFD off) steps the band up from 0, four periods a band and five for band 3, and gives the line delay D of each band, followed tap by tap so that a D above T is not folded. It stops after the first band whose D reaches T or whose clock does not reach tap 8. The run also reads the guard's five outputs at the end of each band's segment, and the band is then walked as the logic walks it: from band 1, a band that reads below is followed by the next slower one and a band that reads above by the next faster one, and the first band that reads inside the window is taken. A band whose clock does not reach tap 8 is never needed, because the walk only goes slower past bands that read below. The logic's monitor is followed too: where the band taken has D at vin_low still over T, vctrl would cross the inner threshold before the loop reached T, and the logic would move to the faster band, so the bench does the same after the gain run. One more run in the same ngspice, with vctrl tied to the vin_low tap and stopped once its edge has reached tap 8, gives the band's gain together with the vmid point, and vctrl is preset for 14% of T of error. The closed run itself starts open, with pd_en low for three periods, and the preset error is the line delay of its first edge, so there is no separate preset run. pd_en is raised where c5 is expected to fall, the worst phase for the first retiming flip-flop. That time comes from the phase of c5 in the two open runs, taken on the line through vin_low and vmid to the preset vctrl, and the bench prints how far from the c5 edge pd_en actually crossed vdd/2, which was within 38 ps at the three corners. It fails if that is more than T/16. The decks are plain ngspice files in benches/lock/, and the script writes the parameters of each run (band, preset vctrl, enable time, rate, stop time) into a file that the deck includes.

| Corner | Band | Preset error (ps) | locked | phase_error_ps | duty2_pct | power_mw |
|---|---|---|---|---|---|---|
| tt | 1 | 464 | 1 | 2.55 | 50.29 | 6.566 |
| ss_hot | 1 | 454 | 1 | 8.63 | 50.52 | 5.901 |
| ff_cold | 3 | 451 | 1 | 2.18 | 50.14 | 8.308 |

These are from the CI run recorded in runs/ci.txt. At vmid the line is only about 4% slower at ss_hot than at tt (the band runs of the lock bench). vmid follows the supply, and the tuning pfet runs at low overdrive, where a falling threshold at high temperature can offset the loss of mobility. We have not separated the two, and the line bench at each corner will show the whole tuning range.

With the line's bias converter in the core and the bench as it is now, `signoff sim signoff/bietap.toml lock --corner CORNER` gave the figures below. The run stops once the errors of the last 20 cycles lie within 1 ps, which took 50 periods after release at tt, 52 at ff_cold and 68 at ss_hot, where the error overshot and came back over about 20 cycles. The pd_en column is where pd_en crossed vdd/2 against the falling c5 edge that it was aimed at.

| Corner | Band | Preset error (ps) | pd_en against c5 (ps) | Stopped after release (periods) | locked | phase_error_ps | duty2_pct | power_mw |
|---|---|---|---|---|---|---|---|---|
| tt | 1 | 393 | −28.7 | 50 | 1 | 2.02 | 50.38 | 7.040 |
| ss_hot | 0 | 389 | +37.5 | 68 | 1 | 3.53 | 51.60 | 6.635 |
| ff_cold | 1 | 399 | +38.0 | 52 | 1 | 1.02 | 50.38 | 9.478 |

## Size and simulation rate

bietap_core holds 1937 MOSFETs (the kit flip-flops and gates counted by their transistors), 39 res_high_po resistors and 44 MIM capacitors, counted from the netlist that the lock bench simulates. The rate below is ngspice 45 with one thread, KLU, trap integration and a maximum step of T/200 on the whole core, taken from the CPU times that the lock bench writes to cpu.txt in its run folder.

| Corner | Lock run, 400 ns (CPU s) | Rate (ns per CPU minute) | Open-loop run, 25 ns at T/100 (CPU s) | Whole lock bench (CPU min) |
|---|---|---|---|---|
| tt | 396 | 61 | 16 to 20 | 8.7 |
| ss_hot | 349 | 69 | 15 to 23 | 7.9 |
| ff_cold | 395 | 61 | 21 to 31 | 9.6 |

These are from the CI run recorded in runs/ci.txt, whose lock benches ran side by side with the return sweeps on the 8-core machine. An earlier whole run with more jobs on the machine gave 462, 442 and 493 CPU seconds for the same lock runs, so the rate moves by about 20% between runs.

The bench was timed from its cpu.txt while the 8-core machine ran seven to nine other ngspice jobs. On such a machine a lock run came to 8 to 10 ns per CPU minute at T/200, against 61 to 69 above, so these CPU seconds are worth several times those of the CI run. The first table is the bench before its last trim and the second the bench now.

| Corner | Band run, 50 ns at T/100 (CPU s) | Gain run, 17.5 ns (CPU s) | Preset run, 17.5 ns (CPU s) | Lock run at T/200 (CPU s) | Whole lock bench (CPU min) |
|---|---|---|---|---|---|
| tt | 214 | 87 | 96 | 916 (132 ns) | 21.9 |
| ss_hot | 188 | 83 | 80 | 1135 (192 ns) | 24.8 |
| ff_cold | 332 | 161 | 183 | 969 (131 ns) | 27.4 |

| Corner | Band run, 42.5 ns at T/50 (CPU s) | Gain run, about 8 ns at T/50 (CPU s) | Lock run at T/100 (CPU s) | Whole lock bench (CPU min) |
|---|---|---|---|---|
| tt | 175 | 47 | 566 (135 ns) | 13.1 |
| ss_hot | 125 | 32 | 616 (179 ns) | 12.9 |
| ff_cold | 327 | 132 | 851 (139 ns) | 21.8 |

In simulated time the bench now runs about 50 ns at T/50 and 135 to 180 ns at T/100 in three ngspice runs, against 85 ns at T/100 and 130 to 190 ns at T/200 in four runs before. The CPU fell by 40 to 50% at tt and ss_hot and by 20% at ff_cold, whose line and settling changed between the two runs. On this machine every corner is still above the 10 CPU minutes that the CI budget gives the lock bench, and the closed run alone takes 70 to 80% of it. A quiet host has not been timed.

In the CI run of the redesigned loop (commit 1f8a15b) the lock runs took 584, 606 and 809 CPU seconds for 135, 179 and 139 ns, 10 to 18 ns per CPU minute against 61 to 69 in the run above. That looked like a core four times slower, but it was the host. `benches/rate/run` (make rate) times 8 periods of the core open loop at T/100 and T/50 in one ngspice process, and on the circuits of ff3d2ed, before the line's redesign, it gives 16.5 ns per CPU minute at tt against 15.6 for the present core, with the same load on the same host on the same day (runs/rate.txt). A hand run of the old core for 40 ns at T/200 on a quiet host took 221 CPU seconds, 11 ns per CPU minute, where the earlier CI run had recorded 61. So this host now runs ngspice five to six times slower than the one that made the first record, which is the slow host that CI must allow for, and the benches had to change rather than the circuits. Two more facts came out of the same runs. A maximum step of T/50 saves little against T/100 on the core (17.6 against 15.6 ns per CPU minute at tt, and slower at ff_cold), because the truncation error control sets most time points at the edges. And one ngspice process spends about 11 CPU seconds loading bietap_core's netlist with the benches' .spiceinit (145 without it), so runs that share a netlist now share one process.

### CPU per bench and corner

CPU minutes of one bench run, by `signoff sim signoff/bietap.toml BENCH --corner CORNER` on the development host with four to six other benches running, schematic. Gates is per rate (250, 400 and 500 MHz) and spacing per mismatch sample at tt. The plan column is the budget that keeps a whole `signoff run` near 200 CPU minutes.

| Bench | tt | ss_hot | ff_cold | Plan | CI run of e233664 | Before this trim (CI run of 1f8a15b) |
|---|---|---|---|---|---|---|
| lock | 11.9 | 10.9 | 22.7 (before the check-phase move) | 10 | 12.9, 12.6, 20.4 | 13.3, 13.0, 21.9 |
| line | 7.5 | 5.2 | 17.7 | 3 | 7.4, 6.0, 19.4 | 8.0, 6.2, 19.1 |
| model | 4.4 | 4.4 | 6.8 | 4 | 6.6, 6.0, 10.9 | 6.5, 5.8, 8.9 |
| agreement | 17.5 | 15.2 | 25.5 | 12 | 20.3, 18.9, 28.1 | outside CI, 30 to 38 |
| gates, 250/400/500 MHz | 10.0, 7.6, 6.3 | 6.4, 5.0, 5.0 | 28.3, 14.7, 11.0 | 4 a rate | 12.2, 9.2, 7.3; 7.6, 5.9, 5.6; 27.2, 14.5, 11.8 | 8.5, 10.0, 5.7; 9.5, 8.3, 8.2; 37.0, 10.3, 15.3 |
| los_return | 3.9 | 4.4 | 5.6 | | not recorded | about 55 |
| spacing, a sample at tt | 1.4 to 1.9 | | | 1.5 | 2.2 to 3.3 | outside CI, 11 to 16 |

The CI run of e233664 ran these side by side on 8 cores, so a bench there costs up to a third more than alone. Its benches came to about 335 CPU minutes and its wall time to about 64 minutes, against the plan's 200 and 30. Where each bench's time goes, and what was tried, is in the notes of its block below.

With the open runs in one ngspice and the stop on drift (`signoff sim signoff/bietap.toml lock --corner CORNER`, one job, while other jobs shared the 8-core machine) the bench took the CPU below. The rate counts the closed run's netlist load and operating point. The tt and ss_hot rows are the bench as it stands. The ff_cold row was made before the checks moved off the PFD's phase, with the same open runs.

| Corner | Open runs (CPU s) | Closed run (CPU s) | Closed run (ns) | Rate (ns per CPU minute) | Whole lock bench (CPU min) |
|---|---|---|---|---|---|
| tt | 137.5 | 577.8 | 143.0 | 14.9 | 11.9 |
| ss_hot | 94.9 | 556.7 | 165.2 | 17.8 | 10.9 |
| ff_cold | 403.4 | 957.9 | 158.8 | 9.9 | 22.7 |

| Corner | Band | Preset error (ps) | pd_en against c5 (ps) | Stopped after release (periods) | locked | phase_error_ps | duty2_pct | power_mw |
|---|---|---|---|---|---|---|---|---|
| tt | 1 | 366.9 | −6.5 | 53.4 | 1 | 1.99 | 51.35 | 8.777 |
| ss_hot | 0 | 391.8 | +37.3 | 62.4 | 1 | 2.47 | 51.73 | 6.806 |

Against the CI run in runs/ci.txt the phase error moved by +0.16 ps at tt and −0.73 ps at ss_hot, the duty not at all and the power by +1.0% and +1.2%. The power moved with the checks' phase (8.690 mW at tt with the old phase), and which phase gives the truer average has not been settled by a run without pauses. At ff_cold every operating point of the core fails its direct Newton iterations and both gmin steppings before source stepping converges (open_loop.log), and the open runs there take three to four times their CPU at tt. The closed run is 80 to 90% of the bench at tt and ss_hot, and its length is set by the loop's settling, so the bench stays above the 10 CPU minutes that the budget gives it.

## Design failures by block

Each block's design, its figures and the commands that made them are in doc/blocks/. The failures met on the way are kept here.

### Delay line, reference receiver and tap receivers

- Tuning pfets at twice minimum length barely tuned. With l=0.3 the measured pfet threshold is 0.88 to 0.94 V, so the device was nearly off from vctrl 0.8 V upwards and the delay changed by only 1.3 times over the window. The tuning pfets now use minimum length (threshold about 0.63 to 0.70 V), which gives a 2.2 times range in the final sizing.
- A single self-biased amplifier in the tap receiver gave about -100 ps of duty distortion, because its rising and falling outputs have different strengths. Two mirrored amplifiers with a cross-coupled pair bring it to -8.3 ps.
- The first reference receiver gave 26 ps of duty distortion on ip with 2:1 pfet to nfet inverters. Wider pfets in the chain, a stronger cross-coupled pair and 1 um output pfets bring it to 9.8 ps.
- Slow points driven at 400 MHz read far too long (band 3 at vctrl 1.05 V read 10.2 ns), because the nodes cannot complete their swing in a half period. The line bench now reruns every point at its own rate 1/D.
- With 9.2 fF and 18.5 fF band capacitors and 1.26 um tuning pfets the line locked 400 MHz at vctrl 0.68 V and drew 3.10 mW. Smaller capacitors (7.6 and 15.2 fF) and 1.68 um tuning pfets moved the lock to 0.78 V at 2.97 mW, with the fast end at 714 MHz.
- The fast end was still short of 750 MHz. 2 um tuning pfets, and receiver input pairs cut from 1/0.5 um to 0.84/0.42 um to lighten the tap node, give 790 MHz with the lock at 0.82 V and 2.94 mW.
- Loaded as in the core (the line on its bias converter, eight output-gate reference pins, the detector and the divider on refc), the reference receiver misses its 10 ps budgets. `benches/blocks/run reference_receiver` gives 16.0, 18.8 and 11.1 ps of duty distortion on ip at tt, ss_hot and ff_cold, an ip to in skew of 15.5 ps at ss_hot, and 31.6 ps of duty distortion on refc at ss_hot. A run of the same bench before the latest changes to the line, its bias converter and the bias generator gave 9.6 ps on ip and 1.7 ps of skew at tt, so the line's input is the first suspect for ip and in, and refc is slow with its ten loads. The receiver has not been mended. In the lock runs tap 2 still reads 50.4% at tt and ff_cold and 51.6% at ss_hot.

*The line's current from line_bias*

These came up while the line was moved onto mirrored pull-ups fed by line_bias. Figures are from the line bench (`benches/line/run`) unless a note names a DC or AC run of line_bias alone, which was made outside the benches.

1. The first converter fed a regular pfet 2/0.3 diode at 80 uA. Its Vsg of 1.62 V at ss_cold left the nfet that sinks its current 0.09 V, so that nfet fell into triode and the pull-up current at vmid came out 30% low at ss_cold (DC run). The pull-ups and the diode are now pfet_01v8_lvt 2/0.35, 1.14 V at ss_cold.
2. A vctrl follower a tenth as wide as the vtop follower was meant to add a PTAT offset to the current. The offset came out under 5 mV, because the two sources sit at different heights and the body effect takes it back, and the narrow follower flattened the fast end (current from vin_low to vmid 1.15 to 1.22 times, against 1.26 to 1.33 with equal followers, DC run). The followers are equal, and the floor from ibias_amp does the temperature correction.
3. The floor is a trade. With 30 uA a pull-up (a third of the current at vmid) ff_cold was the fastest point, 4% below tt_passive_low. 40 uA evened that out but compressed the tuning at ss_hot, where D(vin_low)/D(vmid) rose to 0.835 and band 2 could no longer reach 277 MHz from its inner range, so the guard-window margin at ss_hot fell to 6.5%. It also made ff_hot_low the fastest point (band 3 at vmid 3402 ps, 5.5% margin at 250 MHz). The floor is back at 30 uA a pull-up, with the converter's share and both band capacitors 5% larger, which leaves 7.5 to 10.7% of margin over the seven points.
4. Between corners the band steps moved from 1.21 to 1.36 times (band 1 over band 0), twice what the MIM's area spread alone would give. The kit's MIM model adds 0.15 ± 0.095 um to each side, ±20% on a 2 um capacitor, and the switch junction in series moves the step further. The second capacitor is about 2.3 times the first, not twice, so bands 1 and 2 step like bands 0 and 1 at the slow corners while band 3 still reaches 250 MHz at the fast ones.
5. With 10 kohm and 0.3 pF between the diode and pbias, the line's switching pulled pbias 6 mV down and D crept up by 1% over six periods (a long run at tt). 3 kohm and 1 pF cut the creep to 0.3%, but then vctrl reached pbias with only 13 MHz of bandwidth, too close to the loop's 10 MHz (AC run). The diode is now a whole pull-up, 1:1 with every pull-up, with 0.5 pF and no resistor, which gives 46 MHz (delay_line bench) and keeps D within 0.3% from the second edge to the seventh (a long run at tt).
6. With vtop a plain fraction of vdd, tap 2 moved by −0.90 ps per mV of a supply step at the lock point at tt. vtop now has a 0.67 MHz filter to vss, so ripple above the loop bandwidth leaves the reference where it is. The bench's figure is a static step and does not show the filter.
7. In the line bench, `alterparam` needs `reset`, which re-parses the netlist with the kit library and cost 3 s a run. The bench keeps one ngspice in pipe mode and changes sources and resistors with `alter`.
8. The bench's first tap map ran three periods, which at D/T of 2.2 counted taps as swallowed that the first edge had not reached yet. The map's window now opens a period after the first edge would reach tap 8.
9. The bench took 5.7 to 8 CPU minutes a corner and 19 at ff_cold, against the 3 that the CPU budget gives it. A tuning point costs about the same 12 to 16 CPU seconds at tt whatever its length, since its time points follow T/50, and most of that is the nine output gates on the receiver outputs. In a copy of the deck without the 18 dfrtn_1 flip-flops inside those gates, one point took 5.7 CPU seconds against 10.1 at tt, and 7.2 against 22 at ff_cold, where the flip-flops also raise the Newton iterations from 6.6 to 10.1 a time point. The nine dummy flip-flops take another 12% at tt and 25% at ff_cold. Tolerances (vntol 1e-5, abstol 1e-10, gmin up to 1e-10) left the iterations where they were. The loads stay, because the core carries them and the map reads the receiver outputs. A looser trtol in the map runs (25 against 7) saved a quarter of their CPU but read 9 toggling taps for band 3 at 500 MHz at tt where the default reads 8, so the map keeps the default. The bench now guesses each band's ladder points from the band before and from the band steps of the seven corner runs, and every tuning point at tt ran once (26 runs against 27).

*Tap spacing under mismatch*

The spacing bench read 30.7 and 83.6 ps in the first two mismatch samples at tt, against 4.27 ps without mismatch, and single spacings moved with a sigma of 11 to 53 ps. To find the devices behind it we used a small deck outside the benches: the reference receiver, line_bias and four copies of the line, each with nine tap receivers and 15 fF on every output, all on one pbias, with vctrl held at 0.708 V in band 1 and a 400 MHz reference. The kit's mismatch was switched off everywhere except in one group of devices, by a local mismatch_factor in a wrapper subcircuit around them. Each run gives 32 spacing errors, c_k to c_k+1 against (c8 − c0)/8, so the sigmas below carry about 13% of sampling error. Without mismatch the same deck reads a sigma of 2.2 ps, almost all of it a systematic 5.4 ps on c0 to c1.

| Devices with mismatch (seed 2 unless stated) | Sigma (ps) | Worst (ps) | c8 − c0 (ps) |
|---|---|---|---|
| first design, every device | 46.1 | 93.6 | 2586 to 2668 |
| first design, tap receivers only | 31.2 | 71.7 | 2340 to 2448 |
| first design, receiver input pairs only | 24.5 | 64.8 | |
| first design, receiver tails, inverters, latch and drivers | 18.1 | 47.0 | |
| first design, line and reference receiver only | 20.5 | 63.5 | 2608 to 2663 |
| first design, line pull-downs (XN) only | 11.3 | 25.3 | |
| first design, line cross-coupled pair (XX) only | 14.3 | 42.2 | |
| first design, line pull-ups only | 4.9 | 13.2 | |
| inverter receiver (inputs 1.68/0.84 at l=0.3), receivers only | 6.9 | 19.0 | 2661 to 2669 |
| and XX 0.84/0.3, every device | 15.1 | 40.0 | 3139 to 3168 |
| and XN 1.48/0.3 | 12.3 | 29.1 | 3118 to 3144 |
| and pull-ups 4/0.7 | 10.8 | 23.9 | 3281 to 3299, still creeping 7 ps |
| XX and XN larger, pull-up current 17% up | 10.6 | 25.1 | 2739 to 2763 |
| and receiver inputs 3.36/1.68, latch at l=0.3 | 7.5 (8.3 at seed 5) | 16.6 | 3114 to 3133 |
| XX and XN larger, receiver latch alone at l=0.3 | 10.5 | 22.2 | 2729 to 2756 |
| receiver inputs 2.52/1.26 at l=0.3, current 25% up | 7.8, 8.7, 6.6 at seeds 2, 5, 7 | 18.6 | 2630 to 2792 |

9. **The tap receivers set most of the spread.** Their two self-biased amplifiers used 0.84/0.15 and 0.42/0.15 input pairs and took about 450 ps from tap to output, so a few mV of offset or a few percent of tail current moved the output by tens of ps. The taps swing from 0.11 V to vdd, so no amplifier is needed. The receiver is now two inverters at twice minimum length, one on each side of the tap, with the same cross-coupled pair and drivers, which brought the receivers' own share from 31 to about 7 ps.
10. **The line's cross-coupled pair and pull-downs came next.** At minimum size their thresholds spread by 13 and 10 mV, and each stage's rising edge waits on the pull-up current against them. XN is now 1.48/0.3 and XX 0.84/0.3, four times the area at the same W/L. The extra gate and junction capacitance, with the receivers' larger inputs, slowed the line. With the pull-up current 25% up it was still 21% slower in band 0 at vmid (2533 against 2087 ps at tt), so the fast end fell to 500 MHz at tt and 434 MHz at ss_hot (line bench). line_bias's output mirror went from 7.95 to 12.25 units and the floor from 30 to 46 uA, which raises the current by about 53%. Larger pull-ups (4/0.7) helped less than their cost, because the 20 extra gates on pbias slowed its settling.
11. **The heavier tap nodes narrowed the band steps.** With the larger devices and the old 9.7 and 22.0 fF band capacitors, band 3 at vmid was only 1.82 times band 0 at tt (2.21 before), which would have lifted band 3's low end above 250 MHz at ff_cold. Both capacitors and their switches are 1.35 times larger (2.41 and 3.7 um squares). The pull-ups went from 2 to 3 um at the same time, because at the raised current and ss_hot the output mirror of line_bias left saturation at vin_low and the fast end fell to 487 MHz (line bench).

With these changes the spacing bench reads 10.40 and 18.27 ps in samples 1 and 2 at tt (`signoff sim signoff/bietap.toml spacing --corner tt --samples 2`), where the same samples read 30.73 and 83.60 ps before. Single spacings still spread by about 9 ps sigma, twice the plan's 4.5 ps.

The 20-sample run on these circuits read 6.28 to 23.02 ps, four samples over 19 ps (the CI run in runs/ci.txt, repeated with `signoff sim signoff/bietap.toml spacing --corner tt --samples 20 -j 3`, which gave the same 20 figures). Over spacings 1 to 7 the split by level gave the line 5.6 ps sigma, the receivers 5.2, the gates 3.2 and the buffers 3.2. The receivers' share is taken from the tap-node crossing to c_k, so it also holds whatever the line does to the shape of each side. To tell the two apart we ran the spacing bench itself (bietap_core with every block) with the kit's mismatch on one group of devices at a time, through the same wrapper and local mismatch_factor as above, in the samples named below. A wrapped run draws its own values, so the groups are compared by their spread and do not add up sample by sample. Without mismatch the same bench reads 4.25 ps at spacing 8 and every other spacing within 1.3 ps of T/8.

| Devices with mismatch | Samples | Spacing rms about the run without mismatch (ps) | Worst (ps) |
|---|---|---|---|
| tap receiver input inverters | 1, 7, 19 | 3.35 | 10.52 |
| tap receiver cross-coupled pair | 1, 7 | 1.68 | 6.52 |
| tap receiver drivers | 1, 7 | 1.54 | 5.16 |
| every line device (pull-downs, pair, pull-ups, band switches and capacitors) | 1, 7 | 8.01 | 16.93 |
| line pull-ups | 7, 20 | 3.66 | 8.67 |
| line cross-coupled pair | 7, 20 | 3.35 | 5.00 |
| line pull-downs | 7, 20 | 1.58 | 4.54 |

The line's pull-ups (pfet_01v8_lvt 3/0.35, about 10.6 mV threshold sigma) show up more at the receivers' outputs than at the tap-node crossings, because a weak pull-up slows one side's rise and the receiver switches on each side's own threshold.

12. **Longer receiver latch and drivers made the receivers worse.** With the receivers' cross-coupled pair and drivers at twice minimum length and the same W/L (1.68/0.3 and 0.84/0.3, 3.36/0.3 and 1.68/0.3), together with the gate and buffer change of note 13, the receivers' share over samples 1 to 4 rose from 5.35 to 6.10 ps, and sample 2 read 19.10 ps against 17.08. The four-times gate area loads xa and xb, which slows the edge that the drivers see and lets the input inverters' offsets and the line's shape through for longer. The run was stopped after four samples and the receivers were left as they were.
13. **Faster gate and buffer edges cut their share, but not the worst sample.** In a trial, the tap NAND of the output gate (all six devices) and the buffer's first inverter were twice as wide. Their own thresholds spread less and their edges are faster, so the gates' share fell from 3.21 to 2.08 ps and the buffers' from 3.20 to 1.38 ps. The 20 samples read 5.68 to 22.90 ps, two over 19 ps, with 7.73 ps sigma a spacing against 8.48. Sample 19 moved the wrong way (20.40 to 22.90 ps at out8 to out1), because its gate and buffer errors had partly cancelled the receivers' there. Without mismatch spacing 8 rose from 4.23 to 5.08 ps at tt. c0's dummy gate in bietap_core has en_tap on vss, so its tap NAND's stack stays open and its tap pin does not load c0 as a working gate loads c1 to c8, and the wider NAND doubled that difference. In a copy of the core with the dummy's en_tap on the en_tap pin, the same run read 3.43 ps at spacing 8 and tap_clock_error_ps 3.08 against 4.73. The trial was not kept: its worst sample stayed at 22.90 ps, the buffer alone then distorted the duty by 8.6 to 12.1 ps against 3.25, and the benches that carry the gate were not run on it (doc/blocks/spacing.md, attempt 2).
14. **Larger line pull-ups gave little for their cost.** The line's pull-ups and the line_bias diode went from 3/0.35 to 5/0.5, 2.4 times the area at W/L 10, which keeps Vsg where it was (1.113 against 1.105 V at 150 uA at tt, DC run of one device). The wider device carries about 7 fF more between drain and gate onto each tap node (6.6 against 13.8 fF at 1 GHz, AC run of one device with pbias at 0.7 V and the drain at 0.9 V), against about 35 fF on a tap node in band 0. With 20% more line_bias current the line bench read 169.9 to 567.6 MHz at ss_hot, more than the fast end needed, so the run that was kept has 10% more (XND2 13.475 units, floor 51 uA) and XCF cut to 0.33 pF, which with the larger pull-up gates keeps the load on pbias. Coverage held at every corner (tt 189.3 to 613.5 MHz, ss_hot 158.5 to 535.0, ff_cold 233.8 to 707.9), but ff_cold's low end came within 7% of 250 MHz and its guard-window margin fell from 11.7 to 6.9%. The lock bench at tt read 0.24 ps and 9.07 mW, and vctrl reached pbias at 46.9 MHz (delay_line bench). The 20 samples read 5.95 to 20.16 ps, one over 19 ps (sample 19), with 7.38 ps sigma a spacing against 7.73. That is too little to pass the row, and the line would give up margin at ff_cold's low end, so the circuits keep the 3/0.35 pull-ups.

### PFD, charge pump and loop filter

The first PFD had a kit buffer between the NAND and the AND2. The overlap was 420 to 440 ps at tt, which would pass 500 ps at the slow corner. The AND2's two internal stages already keep RESET_B low for 318 ps, longer than a flip-flop needs to clear, so the buffer was removed and the overlap is now 334 ps.

The first pump drove the steering switches directly from NANDs (PMOS side) and NORs (NMOS side). The PMOS switch only conducts when its gate is within about 0.15 V of ground, and the NMOS switch only above about 1.4 V, so both switches of a pair were off for tens of picoseconds during each transfer. The switch source nodes then dipped by 70 to 90 mV and refilled from vctrl, which gave 14 ps of net UP charge per cycle at zero lead. The fix was to add skewed inverters after the logic gates, so the pair always makes before it breaks.

After that change the pump still delivered 10 ps of net DN charge per cycle, and the offset barely moved with gate strength. The PMOS switch wells had been tied to their common source node. Moving the wells to vdd removed the well capacitance from that node and brought the offset to within 3 ps over 0.55 to 1.05 V. Halving the PMOS switch width gave a similar result, which suggests that injection from the PMOS switches dominated the residual.

The complement outputs of the PFD first had skews of -5 to -22 ps, the pass gate being faster than the inverter on the falling edge. A wider PMOS in the first inverter (1.26 um) and a narrower pass-gate PMOS (0.6 um) brought all four skews within 3 ps.

In the first PFD testbench one reference driver fed every flip-flop under test, so ref carried four clock pins against one on each fb. That showed up as a false 10 ps lead. Each case now has its own reference driver.

c5 carried the clock pins of both retiming flip-flops, where every other receiver output carries one flip-flop clock pin, real or dummy, so tap 5 saw one pin more than its neighbours. The two flip-flops now hang on one inverter built from the same devices as a kit flip-flop's clock input (nfet 0.42/0.15, hvt pfet 0.64/0.15), and they are rising-edge dfrtp_1 on its output, so they still capture on the falling edge of c5. The pfd bench measures the retime pin at 1.33 fF at tt against 1.33 fF for a dfrtp_1 clock pin, within 0.1% at all three corners. t_en moved from 0.14 T to 0.17 T at tt.

At ss, 1.71 V, −40 °C the loop filter's preset gate (regular-threshold nfet 1/0.15 and pfet 2/0.15) left vctrl 71 mV above vmid 39 ns after preset from vdd, and the loop_filter bench failed its settling measure there (`benches/blocks/run loop_filter ss_cold`, schematic). Near vmid the pfet's Vsg falls below its cold slow threshold and the nfet is left with about 0.2 V of overdrive. Both switches are now low-threshold devices (nfet 2/0.15, pfet 2/0.35), and the preset settles to 5 mV in 2.5 ns from 0 V and 4.9 ns from vdd there, 1.6 and 2.4 ns at tt.

Once its five pumps took ibias from bias generators of their own, the charge_pump bench no longer finished at tt. Its DC sweep solved the whole deck at every point, three PFD loops for the drift run included, and most points fell back to gmin stepping over all of it. The sweeps now run on one pump and one bias generator, with UP, DN and freeze set by `alter` between five sweeps of vdd/144. The drift loops sit on their own supply, which stays at 0 V until the transient. The bench then took 16, 16 and 21 CPU minutes at tt, ss_hot and ff_cold on the shared machine, about half of it in the sweeps and half in the 48 ns drift run at a 2 ps step. The drift figures had also been turned into ps with the first 0.54 pF filter, and now use the 0.34 pF in the core.

### Bias generator, vctrl monitor and missing-edge detector

1. The first reference core used pfets of W/L = 4/2. The kit's pfet needs about 1.4 V of Vsg at that density, so the nfet drain fell to 0.14 V and the nfet went into triode. Widening the pfets to W/L = 10/2 (1.19 V at 5 µA) fixed it.
2. With a 40 µA ladder (11 kΩ at vmid), the preset through a gate of nfet 2/0.15 and pfet 4/0.15 took 20.9 ns from 0 V and 24.3 ns from vdd to come within 10 mV. A 50 µA ladder brought this to 17.0 and 20.1 ns for 18 µW more. Through the loop filter's own, narrower gate it is 17.6 and 23.1 ns.
3. The detector's first timing capacitor (85 fF) gave a 14.2 ns timeout, because the precharge device and the Schmitt gates add about 35 fF. 56 fF gives 10.6 ns.
4. Equal cross-coupled ratios (1.5) gave 21 mV of hysteresis on the nfet comparator and 52 mV on the pfet one. Ratios of 1.8 and 1.3 give 28 and 35 mV.
5. Fed from the bias generator instead of an ideal 10 µA, the detector's timeout spread from 6.6 ns (ff_hot_low) to 16.8 ns (ss_cold), because the PTAT-over-R current and a Schmitt threshold add the transistors to R·C. The timer current now comes from a fraction of vdd across a res_high_po and the comparator trips at a fraction of vdd (see the detector in doc/blocks/bias.md).
6. The first timer comparator copied the monitor's, with diode loads and a 1.3 cross-coupled pair at L = 0.5 µm. Those pfets needed 1.29 V at 5 µA, which left 37 mV across the input nfet, and the comparator tripped 170 mV below vtrip (2.7 ns late at tt). Minimum-length loads (0.8 V) restored the bias, but the cross-coupled pair still pulled the idle load node to vdd, and it had to slew back 0.8 V before the comparator turned, 70 to 80 mV late. The loads are now plain diodes with a 1 µA bleed each, and the hysteresis is a 1 µA draw switched to whichever side holds the present state.
7. A weak keeper on the comparator output (0.42/2 nfet, 0.42/1 pfet) meant as hysteresis held the output at 0.63 V from the start, because at full gate drive it sank more than the comparator's 20 µA.
8. With 150 fF of MIM the timeout was 12.9 ns at tt and 17.6 ns at ss_hot, over the 17 ns end of the window. A 7.7 µm square MIM gives 11.1 ns at tt and 8.0 to 15.1 ns over the corners and crossings.
9. The bias generator bench counted start-up as ibias_cp reaching 9 µA, which the PTAT-over-R current does not reach with high passives (8.69 µA at tt with res and cap high, 7.32 µA at ss_cold), so it read started = 0 with x and y at their rails. It now takes 90% of the settled current and asks for more than 5 µA.
10. The bias generator bench held preset for 100 ns. At ss_cold vctrl was still at 819 mV against a 770 mV target when preset fell, and the measure failed. Each preset now lasts 400 ns.

### Returning reference edge

1. The first arbitrated version kept the old los inverter behind the reset chain, so los came about 380 ps after the decision. Runts stayed over 200 ps of gap in locked mode at 250 MHz. los is now raised by a NOR on grant_time and an 8 µm inverter, which removed about 100 ps.
2. los_b was first pulled down by a 1 µm nfet into the 8 µm inverter, which took 130 ps. A 3 µm nfet brought it to 60 ps.
3. The edge request went through the pulse NAND and an inverter, 135 ps after refc. Taking clk and edge3 straight into a three-input NAND on the edge side of the arbiter saves that.
4. The filter's pull-up comes from hold_edge, whose 1 µm pull-ups made grant_time slow. 2 µm pull-ups moved the locked window at 250 MHz from 10.96 to 11.15 ns down to 10.96 to 11.05 ns.
5. In the testbench, pulse counts taken as mean times length came out as 7.9999 and overran the last measurement. They are now rounded.

*Delaying the reference inside the output gate*

1. The first version with 0.7 µm channels gave 0.72 ns of added delay but 19.5 ps of bypass duty distortion and, on a sweep bisected a step closer to the decision, only 59 ps of clear lead at 400 MHz. Channels of 0.8 µm and a 1.2 µm first pfet give 0.81 ns and 1.6 ps.
2. With the delay in place the output gate testbench's last clear landed inside a delayed high phase and cut that pulse to 45.6% (a real cut pulse, as expected for an asynchronous clear). The testbench now asserts it where the delayed output is low.
3. With the first tap stand-in (lead T/8 − 154 ps) locked mode is not expected to be clean from the reference side of the gate, since the tap path still clears through the flip-flop (about 235 ps) and that tap led refc by only 158 ps at 400 MHz. That stand-in was replaced by one with the core's lead, as described above. No run was made with the old stand-in and the new gate.

*Corners of the return sweep*

1. With the return gaps fixed at 10.0 to 11.6 ns, los never rose at ss_hot and rose at every gap at ff_cold, so neither corner tested the hazard, and the bisection at ss_hot wandered to gaps under one period and reported a 5.7% pulse made by the shortened input. The testbench now times los once with no return at each corner and sweeps around that time, and it fails when a case does not cross the decision.
2. Crossing the decision at ss_hot showed a real runt (6.72% in locked mode at 400 MHz), because the tap NAND closed only through the tap flip-flop's reset, which is slow there. The tap NAND now takes reset_b as a third series device, as the reference NAND does.
3. With its first 0.42 µm nfet, the clear inverter drove reset_b onto both NANDs 146 ps after clear at ss_hot, and the gate took 400 ps to close. A 1.0 µm nfet gives 70 ps and 280 ps.

*Timer from the bias generator*

1. The new comparator took about 0.6 ns to come back once the timer was recharged, longer than the edge request lasts. When an edge won the arbiter close to the decision, its request ended while expired was still high, the timeout was then granted, and los made a 0.07-period runt that cut a locked pulse to 5% (los_return at tt, 250 MHz, gap 11.024 ns). The precharge now also pulls the comparator output high, so expired falls while the edge still holds the arbiter.

*Arbiter resolution*

1. The arbiter bench at tt (bypass, 400 MHz) found the same failure left in a band 0.07 to 0.17 ps wide at the decision. There the arbiter is still balanced when the edge request ends, grant_edge rises late (0.615 ns after the edge), the timeout is granted as well 0.86 ns after expired, and the clear reaches the gate 235 ps after the returning edge, which cuts the bypass pulse in flight. With one loss of reference a second at 400 MHz that is one cut pulse in 4 to 10 hours. Not fixed yet. The edge request should be held until one side of the arbiter has been granted.
2. The bench with 26 bisections was stopped after 345 CPU seconds without output, and with 16 bisections after 31 CPU minutes in its sixteenth bisection. Its figures were read from the 22 runs in its log, and ss_hot and ff_cold were not run.
3. The edge request is now held in a latch that the pulse sets and that resets only once the precharge has run for three gate delays and expired has fallen. The arbiter bench, which now carries a locked gate beside the bypass one, found no run with both sides granted in 16 bisections down to 1 fs from the decision at tt, ss_hot and ff_cold. The first latch took its reset through two long inverters, which made every precharge 0.27 ns longer and the timeout with it. The latch adds 86 µW at 400 MHz, and the series pfet under the clk and edge3 pull-ups still makes the timeout 70 ps longer (doc/blocks/los_return.md, section Held edge request).
4. At reltol = 1e−5 one bisection run took about 290 CPU seconds, so the arbiter bench now bisects at 1e−4 (33 to 48 s a run). There the grant stops growing about 0.1 ps from the decision, and the fit of τ leaves that plateau out.
5. With the band gone, the arbiter's own resolution sets the MTBF. At one loss of reference a second at 400 MHz it is 181 to 897 hours in bypass and 54 to 42 000 hours in locked mode, except in locked mode at ss_hot. There a timeout that wins by less than about 8 ps clears the locked gate up to 213 ps after the stand-in's tap edge, and the fit gives 1.1 hours. Not fixed. The core's tap 1 trails the reference by more than the stand-in at ss_hot, and that case has not been simulated.
6. At the ss_cold crossing the return sweep cuts pulses just past the decision, where the timeout is granted about 0.7 ns late and los lasts 2.8 to 2.9 periods: 25.3% at 400 MHz with the latch, and 4.4% at 250 MHz and 7.4% at 400 MHz with the detector before it. Not traced and not fixed.
7. Traced at ss_cold and 400 MHz: the comparator is not involved. Near the decision the two arbiter NANDs sit balanced at 0.6 to 0.8 V, where their devices are barely on at 1.71 V and −40 °C, and part with a τ of about 180 to 210 ps (52 ps at tt). The timeout then wins up to 1.3 ns after the returning edge, and the clear follows about 400 ps after the arbiter parts, so it reaches the locked gate up to 870 ps after the stand-in's tap edge. Gaps within about 3.5 ps of the decision cut a locked pulse to any width (8.8, 20.8 and 25.3% in the traced runs). nfet_01v8_lvt devices in the arbiter NANDs moved the decision but still cut pulses, to 9.6% at 500 MHz on the bench and to 5.8% at 400 MHz in a finer bisection, and were not kept. Not fixed. The gate has to stop racing the returning edge (Reference returning at the timeout, section Late timeout at ss_cold).

*Reference delay from stacked stages*

1. The long-channel delay left the bypass output at 43.7% duty at ss_hot (157 ps), because each stage's delay depends on the slow edge it receives. Six equal stacked stages at minimum length replace it.
2. At ss_hot the new delay (1.27 ns) passed half a period, and the output gate testbench paired each gate edge with the wrong ref edge and printed a negative fall delay. It now takes the first gate edge after its own ref edge.
3. The testbench's last clear, 0.9 period after a ref rise, fell inside the delayed high phase at ss_hot and cut it to 46.8%. It now comes 0.15 period after a ref rise, where the output is low for any delay between a quarter and half a period.
4. Tuned against the testbench's kit-inverter ref (XMP8 = 1.02 µm, 1.0 ps at tt), the gate added 21 ps of bypass duty distortion at tt and 23 ps at ff_cold when driven from the core's refc, whose edges are slow with eight gate pins, the detector and the divider on it. Its input threshold sat 50 to 90 mV below vdd/2. XMP8 = 1.32 µm brings the threshold to the middle, and the testbench now drives ref from the reference receiver with refc loaded as in the core.

Since the detector takes its timer current and trip point from the bias generator, the los_return bench carries the bias generator too, and its cost rose to about 55 CPU minutes a corner, 120 transients of about 22 CPU seconds. ngspice's `rusage` on single runs at tt showed where it goes. The operating point takes under a second with KLU. An iteration costs about 2 ms, nearly all of it in loading the devices, and the step stays at its t/200 limit through every clocked cycle, so a run costs in proportion to the cycles it simulates and the quiet stop costs little. The bench now measures both modes in one run (a bypass gate and a locked gate on the same refc and los), runs three cycles before the stop and four after it, places a 100 ps window from one late run per rate and bisects it five times, at a step of t/100 but no less than 25 ps. It runs 18 transients at 250, 400 and 500 MHz in 3.9, 4.4 and 5.6 CPU minutes at tt, ss_hot and ff_cold (doc/blocks/los_return.md, section Cheaper return sweep).

### Lock guard, output gate, output buffer and divide-by-eight

- The first guard buffer (0.42/0.84 then 0.84/1.68 µm inverters) gave 118 ps against a target near 46 ps, which left c5 with 130 ps less margin than c3. The sampling edge alone matters, so the inverters were skewed (1.3 µm pull-down, then 4.2 µm pull-up). That gives 52.8 ps against 54.9 ps and margins of 293 and 290 ps.
- The guard testbench clocks came out of the kit inverters 13 ps short of a 50% duty, which moved both margins by about 16 ps. The bench now widens the source pulses until c1 is high for T/2.
- The guard put 2 fF of wire on its clock and data inputs, while the core already gives every receiver output its 10 fF route. c0, c1, c2, c3, c5 and c6 therefore carried 2 fF more than c4, c7 and c8, whose dummy guard pins have none. The guard's input wire loads were removed, which moved the buffer to 49.0 ps against a 54.2 ps target at tt, with margins of 290 and 293 ps.
- With 1 µm series devices in the first NANDs the gate rose 10.6 ps later than it fell. 1.3 µm series devices and a 2.6 µm output pull-up bring that to 4.4 ps.
- The buffer, balanced to 1.4 ps behind a kit inverter, gave 12.8 ps of path duty distortion behind the gate, because the gate's output edges differ from an inverter's. A 2.65 µm first pull-up gives 8.0 ps behind the gate and 3.3 ps behind the inverter.
- In the testbenches, vectors made after one `tran` disappear when the next `tran` opens a new plot, which voided the first bisection. The control loops now copy each run's measurements into variables and return to the const plot.
- At ff, 1.71 V, 125 °C the TSPC divider put out 100 MHz from 400 MHz and 120 MHz from 250 MHz, with 11% duty, and none of the four copies started from other states divided by eight (`benches/blocks/run divide_by_8 ff_hot_low`, schematic). The dynamic first-latch node of each stage leaked away within the longer half periods. The divider is now a ripple counter of three kit flip-flops (dfxbp_1, each with Q_N fed back to D and clocking the next stage), which holds its state statically. It gives 50, 62.5 and 31.25 MHz at 49.9% duty there and at tt, from every start state.

### Lock measurement code

A row cut inside its last field still parses: `-2.00000000e-03` cut to `-2.000000` is a valid number, so a truncated file measured normally. ngspice ends every row with a line end, so the reader now rejects a final row without one.

A supply that carries no current gave `power_mw = -0.000`, because −vdd times zero is negative zero. The power is now printed as its absolute value after the sign check.

A sound lock run on a slower host stopped the measurement with "time does not increase". The deck printed time with 11 significant digits, and where ngspice cut its step below that precision, wrdata wrote two rows with the same time stamp. The reader now accepts equal stamps and fails only on a time that falls, the lock deck prints 17 significant digits, and a test case with repeated stamps (repeated_time) must give the same figures as the basic case.

### Tap spacing bench

- **Coarse steps made the spacings wander.** With a maximum step of T/50 one spacing moved by 8.8 ps from cycle to cycle, and T/100 put c8 − c0 2 ps away from a T/400 run. The search and measured runs now use T/200, which stays within 0.25 ps of T/400 on every spacing and 0.4 ps on c8 − c0.
- **Short search runs read an unsettled line.** The first search took c8 − c0 from the second and third fronts of 4.5-period runs and then measured in a 13.5-period run. With the line bias of that time (a 10 kohm and 0.3 pF filter on pbias) the measured run read c8 − c0 − T = +20.7 ps where the search had read +6.3 ps at a nearby vctrl. The first edges after the operating point pulled pbias down by 6 mV, and c8 − c0 then recovered by 0.7 of its remaining error each period, so it took about 15 periods to come within 0.5 ps. The bench now finds the settling time in a long first run, measures only after it, and corrects its short runs front by front by the recovery that the last long run showed. With the line bias that followed (0.5 pF on the diode node, no resistor) the line settles from the fourth front.
- **The tap-node figure blamed the first stage.** Taken at the crossings of both sides of taps 0 to 8, the line alone read 39.6 ps at tt without mismatch, all of it on tap 0 to tap 1. Tap 0 is driven from the reference receiver's CMOS edges, so its crossing sits about 40 ps earlier against the point where its receiver switches than on any other tap. The line figure now starts at tap 1.
- **A sample outran its time limit.** On a loaded host one sample took 22 CPU minutes against the bench's 20, and signoff stopped it in its third run. The limit is now 60 minutes.
- **A sample cost ten times its share of CPU.** Each of the four to six runs of a sample started its own ngspice, which spent about 10 CPU seconds loading the core and 7 on its operating point, and the long runs simulated 13.5 periods at T/200 for a mean over 8 cycles whose cycles differed by under 0.3 ps. A sample is now one ngspice session: a 2.8-period band run at T/50 and one 5.12-period run at T/200 near lock, whose spacings are referred to D = T by the stage delays. A sample takes 1.4 to 1.9 CPU minutes at tt, 1.7 on average, where it took 11 to 16.
- **Device bypass moved the line.** ngspice's `option bypass=1` cut the device load time by a quarter, but at T/200 c8 − c0 came out 5 ps short of a run without it and was still drifting by 1 ps a period after four periods. Bypass stays off.
- **The first trimmed run stopped before the falling edges.** At 4.7 periods the run held the measured rising cycle, but out8 falls about 5.05 periods in, so the falling-edge chain was never whole and the bench printed nothing. The falling spacings are now the rising ones plus the change of output high time from tap to tap, and the run ends at 5.12 periods.
- **The first guess missed by up to 40 ps.** The guess took the point where the pull-up current would reach zero as 0.967 vdd, fitted on samples 1 and 2, and the bench then referred only runs within 20 ps of T. Over 20 samples that point ran from 0.91 to 0.99 vdd, so seven samples landed 21 to 40 ps from T and took a second run (a mean of 135 CPU seconds a sample). The guess now uses 0.959 vdd, the median, and runs within 40 ps are referred, which in those seven samples matched the second run within 0.4 ps on every spacing.
- **At ff_cold the measured run lost its vctrl.** Without mismatch, the measured run after the band run's reset started at vctrl 417.7 mV instead of 904.0 mV and read c8 − c0 − T = −828 ps, and the search then stopped on a line that seemed to speed up with vctrl. Its operating point had failed gmin and source stepping, and ngspice fell back to a transient op, which ignores the `.ic`. A new ngspice session for the measured run failed the same way, while the same deck in a session of its own with only a short run converged by source stepping at 904.0 mV, and the difference was not found. The bench now fails when vctrl starts a measured run more than 1 mV from the value asked for, so at ff_cold it gives no figure. The tap_spacing row is judged at tt only.

### Gates bench

- **Four to seven times over its CPU.** On bietap_core the bench took 15 to 27 CPU minutes a run. Its mode case alone ran 196 ns at 400 MHz (603 CPU s), and the band run and the two search runs another 210 CPU s. The PFD, pump, guard and monitor cost almost nothing, so leaving them out gained little (band run 111 s on the core, 119 s without them). What helped was putting the band and search runs on a lighter deck (110 s down to 32 s), replacing the 18 flip-flops that stood in for the PFD and guard pins by their kit pin capacitances (a quarter of each case run), and starting the mode case in bypass so that one wait of two clk_div8 cycles goes. A run now takes 6.5 CPU minutes at tt and 400 MHz, still over the 4 that the budget gives.
- **The divider started on another edge.** The logic's changes in the modes run are placed from the divider's phase in the band run on the line deck. At ss_hot (400 and 500 MHz) the divider on the gate deck first rose one reference edge later (14.59 against 12.09 ns at 400 MHz), the bench's check failed, and the runs ended without figures. The modes run now takes the phase from its own data when the check fails and runs once more, which costs one more modes run at ss_hot.
- **A longer step does not help.** With the maximum step raised from T/50 to T/12.5 the band run took 791 time points against 935 and the same CPU time. The nine taps switch at eight different times in each period, so the step control keeps the step short anyway.
- **The second modes run cost as much as the first.** In the CI run recorded in runs/ci.txt the divider started on another edge on the gate deck than on the line deck in six of the nine runs, and each of them ran its modes case twice (836 s more at ff_cold and 250 MHz). A case run now pauses before the first reference edge, reads the count of the ripple counter's three flip-flops and places the logic's changes from it, so no case is run twice. The same pause opens the resistor that set vctrl at the operating point, which lets one ngspice process load the deck once and run every case.
- **The lock vctrl was a straight line through two points.** At tt and 250 MHz the line through vmid and a point 90 mV away put band 3 at 541 mV, and the modes run there sat 488 ps from T. The search now takes secant steps, between the nearest points on either side of T once it has both, until c8 − c0 is within T/400 of T (at least 5 ps), five runs at most. One front reads a few ps either way at a T/50 step, and at ff_cold and 250 MHz a 5 ps bound chased that for two more runs of 45 CPU seconds each.
- **A search point read the point before it.** At tt and 250 MHz band 3 at 670.0 mV read c8 − c0 − T = +7.0 ps as the second segment of a search run, one period after a step from 843.9 mV in band 2, and −101.5 ps alone in a run of its own. The case run at 670.0 mV then read −100.1 ps. pbias follows vctrl with a time constant of about 3.4 ns, so one period was far too short after such a step. Each search point now has a run of its own, started at its vctrl from the operating point. The bias also needs about three fronts to settle from the operating point (band 0 at vmid read 8 ps shorter from the second front than from the fifth at tt and 250 MHz), so every line run and case run reads c8 − c0 from the fourth front on.
- **The bypass entry and the reset did not follow the logic.** The bench moved band and preset on the second clk_div8 edge after a reset, where the logic moves them on the third, and ran the bypass entry only as two halves from separate starts. One run now goes from locked mode into bypass and back, and the reset case moves band and preset on the third edge. The logic's waits cost 56 periods a rate (two clk_div8 cycles at each of the three changes, and one of bypass between entry and exit), which no trimming of the bench removes.
- **Still over its CPU after the rework.** With one ngspice process a deck, the divider read in each case run and the search points in their own short runs, a run took 6.3 to 10.0 CPU minutes at tt, 5.0 to 6.4 at ss_hot and 11 to 28 at ff_cold (`signoff sim`, one job), against the budget's 4. The nine runs came to 94 CPU minutes, where the recorded CI run spent 113 on fewer cases. The modes run is half of it and the reset run a quarter. At 250 MHz a case run costs about 1.3 CPU seconds a simulated ns at tt, 0.9 at ss_hot and 4.4 at ff_cold, whatever the step, since a run at T/100 took 6% more CPU than at T/50 at tt and 250 MHz, and with the gates closed a run still costs 84% of one with the outputs running.
- **A band the logic would leave.** With the band walked from band 1 on the nominal window of 0.8 to 4/3, the bench took band 1 at ss_hot and 400 MHz in the CI run of 84c3c37 (D/T = 1.31), where the core's guard reads above and the logic takes band 0. Band 1 would lock there at 427.5 mV, under vin_low, so even a guard that read it inside the window would hand it to the monitor, which moves the logic to band 0. The bench now does the same after its lock search, and takes band 0 (15.812 ns, 47.35%).

### Device and delay tables

- **Saves lost.** The first delay run wrote 712 columns instead of the 103 asked for, because `reset` clears the save list. The saves now follow the reset inside the width loop.
- **Save names not expanded.** `save @m.$device[$quantity]` failed with "no such vector", because ngspice reads `$device[` as an index into a list variable. Writing `@m.{$device}[$quantity]` fixes it.
- **ft too high.** The model's cgg excludes the overlap capacitances, which are 0.49 fF of the 1.20 fF gate capacitance of the nfet at L = 0.15 um and VGS = 0.8 V, so ft from cgg alone came out about 40% high. Cgg now adds cgso, cgdo and cgbo. The sum was checked against the gate current of a 100 MHz `.ac` run at |VGS| = 0.3, 0.6, 1.0 and 1.5 V for both device types and agrees within 3%.
- **Time step too coarse.** With a 20 ps maximum step the driver's fast gate edge was under-resolved, so its kick through the pull-down's overlap onto the output came out at -0.136 V instead of -0.102 V, and slow rises moved by up to 130 ps. At a 5 ps maximum step every settled figure of the 1 um pull-up run is within 5.4 ps (1.4%) of a 1 ps run, and within 0.9 ps where the rise delay is under 1 ns.
- **Unsettled rows accepted.** A first settling test allowed 1% of vdd of drift, which passed stages whose output barely rose (VOH = 0.03 V) and gave them meaningless delays. The test now allows 1% of the stage's own swing over the last 5 ns of each half period, and such rows are left empty.

### Control logic

- **A latch passed synthesis.** The first synthesis script looked for latch cells only, and a copy of bietap_control with one default missing from the sequencer's always_comb went through it. read_slang makes such a block a combinational loop rather than a latch, and once the loop is mapped to kit cells, which Yosys treats as black boxes, `check` no longer sees it. The script now runs `check -assert` straight after `synth`, and the same copy fails there (Verilator's LATCH warning fails the lint as well).
- **A false combinational loop in Verilator.** The band and the blocked flag of a search move were first continuous assignments from a direction set inside the sequencer's always_comb, and read back in it. Verilator reported UNOPTFLAT. They are now worked out inside the block, after the state case.
- **A synchronized reset in an asynchronous flag's data path.** los_pending first cleared itself through the register reset and a handshake, and Verilator flagged the register reset as used both synchronously and asynchronously (SYNCASYNCNET). los_pending now simply holds los until the first edge after los falls, where the los_seen synchronizer takes it.
- **A reset moved the line too soon after the gates were told to close.** rst_n dropped the enables at once, but the sequencer took its reset from halt_meta through one flop, so band, preset and pd_en changed on the second rising edge after rst_n fell. That is one to two clk_div8 cycles after the enables dropped, depending on where in the cycle the reset came, where two whole cycles are needed for every gate to have closed. The sequencer now takes the reset through two flops (seq_meta, seq_wait) and moves on the third edge, 2.0 to 3.0 cycles after the enables dropped.
- **Unknown status pins after a power-up with the clock stopped.** With the longer sequencer chain, the reset test reported locked and cal_fail unknown in the eight power-up scenarios with the clock stopped under rst_n. There the sequencer sees its reset only on the third edge after the clock starts, while the gate domain left reset on the second and clocked the sequencer's unknown state into locked. The gate enables and status pins now leave reset through a chain of four flops, on the same edge as the sequencer.

### Loop model and its benches

The model and the model bench are described in doc/blocks/model.md. Every figure below is from `benches/model/run` at tt, run by hand or through `signoff sim`.

| Symptom | Cause | Fix |
|---|---|---|
| The PFD deck showed vctrl falling by 0.48 mV a cycle at zero lead, about 15 ps of DN excess, where the charge_pump block bench gives -0.006 mV. | A 50 ps maximum step. The same deck gives -0.009 mV a cycle at a 12.5 ps step and -0.004 mV at 2 ps. | The model keeps the plan's (I_up·t_up - I_dn·t_dn)/C without a charge term of its own, and the PFD deck measures timing only. The agreement's core run keeps a step of T/200. |
| The first transistor step run started 900 ps from lock at the vctrl where the tuning table put D = T, and the loop then pulled vctrl up by 290 mV. | The line now takes its control from the line bias block, whose step response has time constants of about 11 and 4 ns. The tuning ramps moved vctrl faster than that, so the line saw a vctrl that lagged the ramp. | The line decks drive the line's control directly, and each point is placed at the vctrl that holds the control there, from a DC sweep of the bias block. The model passes vctrl through the two measured lags. |
| A T/8 phase step moved the model's error at the step by 17 ps more than the step itself. | The model read the line's tables at the rate of the cycle just begun, and the stretched cycle of a phase step read as a slower rate. | The tables are read at the median period of the last eight cycles. |
| The model's bandwidth, fitted to the decay of a step, read 1.2 MHz where Kdl·Icp·fref/(2πC) gives 7.6 MHz. | The fit started at the cycle after the step, where the pump pulse has reached only the stages not yet passed, so the error still grows for a cycle. | The bandwidth figure is now the first-order loop's, from Kdl, Icp and C at the lock vctrl. |
| The transistor loop started 32 to 70 ps from lock at the table's lock vctrl and was still 7 ps out when the step came after 30 cycles, so the step response rode on the tail of the start. | The tuning table's D at the lock point is a few tens of picoseconds from the core's, and the loop settles over about 40 cycles. | The transistor run settles for 60 cycles before the step, and each side's response is taken from its own settled error before the step. |
| The model's step response at tt peaked 35% above the transistors' while ss_hot agreed within 11%. | The lock vctrl at tt sat on a table point, where the straight-line interpolation's gain jumped from 1719 to 2543 ps/V. | The line lookups use a monotone cubic through the table's points. The same runs then agree within 20.9% at tt and 8.0% at ss_hot. |
| A two-pole fit to the reworked line bias block's step response missed it by 16% of the step. | The response starts about 2 ns after the step (a chain of mirror nodes), which no pair of poles reproduces. | The fit is a delay and two poles, within 1.6% at tt. |
| In the first los deck, with all nine output gates on los, the detector released los after four returning edges at 500 MHz and after three at 250 and 400 MHz. | The counting flip-flops leave reset slowly, through a weak pull-up, and at 500 MHz that can take more than a period. | The release count and delay are measured at each rate and kept per rate in the parameter file. |
| The guard deck took 290 CPU seconds for two rates, and the los deck 128. | A sweep of D from 0.6T to 8.6T (227 cycles a rate), and all nine output gates with their buffers on 100 fF in the los deck. | The guard sweep runs 25 cycles around D = 4T, where all five taps pass the sampling point together. The los deck keeps one gate and buffer and puts the other gates' pins on refc and los as capacitors. |
| The model's step response missed the transistors' by 20.9% at tt and 24.4% at ff_cold. Its peak was close, but its error decayed faster after it, and the transistors' vctrl rose 11.6 mV on the step's pulse where I·L/C gave 14.9 mV (stored agreement runs). | The pump gives less than its DC current on a lone pulse. With the filter and every vctrl load in place, a lead of T/8 carries 16.7 µA per ps of lead and a lead of T/32 18.4 µA, against 19.9 µA from the DC sweep (charge deck at tt). The PFD pulse widths and C were right. | The model bench measures the net charge of single leads at ±T/8 and ±T/32, and the model scales each cycle's lead charge by the measured efficiency. The agreement bench now gives 8.1% at tt, 5.2% at ss_hot and 5.6% at ff_cold. |
| The agreement bench took 1850 to 2200 CPU seconds a corner for the core run alone, against 12 minutes for the whole bench. | 122 cycles of bietap_core at T/200, all of its nodes kept, on a host running seven to nine other ngspice jobs, where bietap_core runs at about 10 ns per CPU minute against 61 to 69 in the CI run. | The core runs 110 cycles (48 before the step, where the transistors are within 0.1 ps of their settled error) and saves four nodes. It still takes 1540 to 1820 CPU seconds on the loaded host, which is about 4.5 minutes at the CI run's rate. |
| The model bench took 339 CPU seconds at tt on this host and the agreement bench 30 to 38 minutes a corner, where the CPU budget gives 4 and 12. | Every block deck kept all of its nodes, the four bands' tuning runs were four ngspice runs, and the guard sweeps spent 8 of their 25 cycles below the range they read. The agreement bench made every measurement of the model bench, and its core run was 113 cycles at T/200, 48 of them to settle from the table's lock vctrl, which is 28 ps of D from the transistors' at tt. | The decks save only what they write, one ngspice run takes the four bands, and the guard sweep starts at 3.98T (263 s at tt, same parameter file). The agreement bench measures only what a phase step reads (the line at 400 MHz, bias block, filter, pump, pulse charge and PFD), a 7-cycle open-loop core run finds where D is T, and the core runs 28 cycles before the step and 61 after it at T/100 (1050 s at tt, 909 s at ss_hot, 1527 s at ff_cold). The model bench at ff_cold stays at 408 s, because its bias deck needs gmin stepping at every point of the DC sweep and each line transient takes twice the CPU of tt. |
| Coarser steps for the core run gave wrong step responses. Against T/200 over the same 23 cycles, T/50 scattered the cycle errors by up to 13 ps and moved vctrl 3 mV within 15 cycles, T/70 moved the response by up to 6 ps, and `.option bypass=1` at T/100 by up to 20 ps. T/100 sits 1.0 ps higher before the step and moves the response by 0.75 ps at most. | With trap at the default trtol, the PFD's pulses and the receivers' edges get too few points, so the pump charge of each cycle is off. | The core runs at T/100. The charge deck stays at T/200, because at T/100 its T/32 pulse charge rose 3.5%. `.option trtol=1` with a 200 ps maximum step made the los deck slower (78 s against 56 s), and abstol=1e-10 saved nothing on the line deck. |
| The agreement bench read 56.58% at ff_cold in CI, against 7.37% the day before. | The detector's new latch made the core's operating point at ff_cold fail gmin and source stepping, and ngspice's transient op, its last resort, ignores .ic, so vctrl started at 0.509 V instead of 0.895 V and the loop was still pulling in at the step. | A .nodeset on vctrl beside the .ic (dynamic gmin stepping then converges), and a check that every core run starts within 1 mV of the vctrl it asked for. ff_cold then read 7.35%. |
| The transistors' error still moves by 0.1 ps a cycle 20 cycles after the PFD starts, even from a start within 2 ps of D = T, and comes to rest about 3 ps higher some 60 cycles later. | A slow mode of the transistor loop with a time constant of about 16 cycles (40 ns), which the model does not have. It appears in every stored core run, whatever the start. | The agreement keeps it in the figure. At tt the late cycles after the step differ by 2.4 ps, as much as cycle 2 does, and the figure reads 9.06% where the 48-cycle settle gave 8.12%. |
| At the ss_cold crossing the model bench stopped in its line deck with "band 2: c0 did not follow the reference edge at 19.00 ns" and gave no figure. | The 500 MHz tuning ramp runs vctrl up to 0.8 vdd. Above vout_high (1.09 V there) bands 2 and 3 at 500 MHz slow stage 0 so far that c0 misses a reference edge (c0 came 3.9 ns after the edge at vctrl 1.12 V in band 2, where it comes 1.4 ns after it at 1.05 V), and the bench failed on any missed edge. | A cycle whose c0 misses its edge gives no tuning point, nor does the cycle after it, whose c0 may be the late edge, and the bench notes how many were dropped. A missed edge at any vctrl up to vout_high still fails the bench. At ss_cold one cycle in band 2 and three in band 3 were dropped, all between 1.116 and 1.229 V. The other three crossings ran before the change and missed no edge. |
| The agreement bench read 30.39% at the ss_cold crossing, where the other crossings read 5.05 to 8.42%. The two responses differed by 7.1 ps at cycle 32 after the step, on a transistor peak of 23.4 ps. | At ss_cold the pump's offset holds the transistor loop near +15 ps from D = T, and the core started at D = T, 14.09 ps from where it settled. The 21 cycles from the PFD's start to the step did not finish that walk on either side. The model, started as far from its own lock, still had 3.6 ps to go at the step, while the transistors had overshot by about 1 ps, so each side's late response kept its own remainder. | A core run that starts more than 10 ps from the error it settles at is made once more, from the vctrl where D − T is that error by the table's gain, and the model is compared with the second run. At ss_cold the second run started 0.16 ps from its settled error and the bench read 11.11%, with the largest difference (2.8 ps) around cycle 19, where the transistors' error decays more slowly than the model's. The bench took 36 CPU minutes there instead of 18. Every recorded start at the signoff corners and the other crossings lies within 6.1 ps, so none of them is repeated. |
| The logic bench ran on parameter files written before the detector, loop filter and divider changed, so its row rested on blocks that no longer existed. In the tt file 101 tuning-table rows, refc_ps (190.27 to 202.61 ps), the detector rows and divider_ps had moved. | Nothing tied a copied file to the circuits it was measured from. | Each file names its generator and carries a SHA-256 over circuits/*.spice (benches/lib/digest.py), the logic bench refuses a stale or missing digest, `make logic-parameters` makes the three files again, and tests/cases/logic/stale/tt.txt is kept as a file that must be refused. |
| With four loop time constants after the step instead of 61 cycles, reading each side's offset over the ten cycles before the step moved step_error_pct at tt from 9.10 to 10.78%. | The transistor loop's slow mode: at tt the error creeps from 1.1 to 2.3 ps over the ten cycles before the step and is still 4.8 ps at cycle 40 after it. | The offset is read in the last six cycles of the shorter run, as it was in the longer one (9.22% at tt, 7.29% at ss_hot, 7.35% at ff_cold, doc/blocks/ci.md). |
| Direct Newton with itl1=1000 found bietap_core's operating point in 1.7 s at tt instead of the 10 to 12 s of dynamic gmin stepping. | It left six kit flip-flops (divider, guard, gate 0) in the other state, 39 nodes in all. | Not adopted. T/50 on the core was also slower than T/100 per simulated ns, because truncation error already holds the step near 26 ps, and itl4=40 changed nothing. |
| The model bench's cut of bietap_core read an inline comment (after `$`) on a loose transistor as nets and a cell name, and kept such a device as an unknown block in the wrong parts, so the bias deck's matrix was singular. | The parser split whole lines. | Each line is read up to its `$`. Only the loose dummies of the tap-0 repair (kept in the history) have such comments, so the figures of circuits/ do not move. |

### Regenerative flip-flop

The flip-flop and its bench are in doc/blocks/retime.md.

- The first sizing (1 µm pairs, regular pfets, 4 µm heads from the NOR outputs) resolved with τ of about 93 ps at ss, 1.71 V, −40 °C in scratch runs, far short of 1000 years. The regular pfet has little overdrive at the balance point when cold, and the narrow head and tail took more of it. Wider heads and tails, 2 µm pairs and lvt pfets at 0.35 µm brought τ to 30.5 ps.
- With the larger slave pair switched from its write enable, sb fell 244 ps after it at ss_cold, just after the pair's head turned off. The slave pair was then switched from clk_b by its own inverters.
- The aperture read at the nominal delay plus τ lies off the logarithm, about a thousand times below the fitted line's crossing at ss_cold, because the delay bends into the nominal over tens of picoseconds. The bench takes T_w as twice the Δt where the fitted line meets the nominal, which goes with a resolution time counted from the nominal delay and gives the lower MTBF.
- The bench's first clear check failed at ss_cold: q was at 61% of vdd 0.15 ns after a 500 ps clear. reset_b to q takes 612 ps there. The bench now holds each clear for 1.2 ns and prints clear_to_q_ps.
- That flip-flop drew 141 µW at tt and 400 MHz, which over the 36 flip-flops of nine retimed gates would add about 4.9 mW. Fifteen nets switched every period, and their 2 fF wires alone cost up to 39 µW. A shrunk copy still took 83 µW. Only clk_b and clk_t now switch, with a pfet head per pair and no tail, which gives 37.1 µW (25.1 µW with d steady).
- Without head or tail a latch did not take a 0 (d_b stalled at 0.29 V against the pair through the write gate) and wrote too slowly at ss_hot. Each master side now has its own driver from d, and the pfet head is off while the latch is written.
- With 1.5 µm pairs the retime fit left a point 6 to 12 ps off the line at one corner or another. 2 µm pairs and heads and a 0.64/1.26 µm clk_t inverter fit within τ/4 everywhere (τ 33 ps at ss). How much margin the fit has there is not known.

### Retimed gates and the tap-0 repair

The fixes of design review findings 25 to 27 were built together, first on a tree kept in the history at 3b91b02, and landed after the steps in the next two sections. The failures met on the way:

- Without the clear, the tap NAND's two-device stack fell 11.5 ps later than it rose (15.6 ps with the buffer). A 1.0 µm lower nfet brought the path to 2.2 ps at tt.
- With the reference delay gone the reference NAND saw refc's slow edges and stretched the bypass pulses to 52.2% at tt. The NAND now takes ref through an inverter whose 1.3 µm pfet puts its threshold near vdd/2 (50.36% at tt). At ss_cold and 500 MHz the bypass duty is still 47.90%.
- At T/50 a first stage at its balance point decided only 14 ps late, because a 40 ps step is far coarser than the regeneration. The gates bench's balance case forces 5 ps steps around each trial's clock edge (72.2 ps late at tt).
- With the gates retimed, the model's shortest pulse around a loss of reference fell to 39.36% at tt and 22.68% at ss_hot. The PFD's UP, left set by the last c8, raised vctrl by up to 0.51 V before los froze the pump, and los moved band and preset at once while the gates still passed returning pulses. pulse_limit freezes the pump once up or dn has been high for t_lim, the logic takes los only through its reset synchronizer, and the row reads 50% at the three corners. A first pulse_limit that tripped at vdd/2 spread t_lim 2.09 to 1 and left ss_hot at 17.7%. Its sensing inverter now trips near the nfet threshold, which gives 1.97 to 3.72 ns over the corners and crossings.
- The detector's backstop was first masked by a delayed copy of refc so that it stayed low after a stop low. At 500 MHz at ss the mask outlasted the 1 ns low phase, and backstop then followed the first returning rising edge and cut a pulse to 43.86%. The stopped_high flag of the next section replaced the mask.
- With the leading line stage, stage 0 is driven by pseudo-NMOS swings, and in band 2 at 500 MHz at tt tap 0 stops toggling at a line control of 0.87 V, below vout_high, where the model bench's tuning run fails. Before, the reference receiver's full swing kept tap 0 running in every band.

### Shared reference retimer, stopped_high flag and where tap 0 stops

These steps were made on that tree before it landed (kept in the history at f04df44). Figures are from the schematic.

- One reference retimer shared by the nine gates (circuits/reference_enable.spice, the gate taking ref_on as an input) brought the lock bench at tt from 10.774 to 10.344 mW (4.62 ps, 51.18%, locked), still over the 10 mW row. With a clock buffer in front of its flip-flops ref_on fell 1.191 ns after refc at ss_cold against the 1 ns half period at 500 MHz. With refc straight to the flip-flops it falls 1.038 ns after refc at ss_cold and 1.009 ns at ss_hot, still late by 38 and 9 ps, although every pulse stayed whole because ref_on settles 0.15 to 0.19 ns before each gate's own buffered ref rises. A quarter-size line_bias diode with its currents and filter scaled, tried in a copy and not kept, gave 10.085 mW and shifted the line's tuning.
- The detector's backstop is now armed by a stopped_high flag, a regenerative flip-flop loaded when los rises and cleared by refc's falling edges while los is high, in place of the delayed-refc mask. The return sweep then passes at tt, ss_hot, ff_cold and ss, 1.71 V, −40 °C (49.46, 49.00, 49.38 and 48.03%, every decision crossed, no part pulse), with a stop low past the second trip added. Its first version cleared the flag through an inverter and a NAND in 841 ps at ss_cold, and a transmission gate brought that to 738 ps. The sweep measured negative widths at ss_cold when a rise fell inside the step that holds td, so each width is now measured from two steps earlier and a failed or negative width fails the run.
- With the leading line stage tap 0 stops exactly where tap 1 stopped before: in band 2 at 500 MHz from 1.10 V at tt and 0.94 V at ss_hot and ss_cold, in band 3 from 0.99, 0.82 and 0.82 V, while without it tap 0 ran at every point mapped (benches/line/stop_map). The model bench now takes a c0 that stops after a point above the guard window as a swallow. A leading stage at band-0 speed, which cannot collapse, put spacing 8 2.22 ps long at tt and was not kept. The model's guard still assumes a clocked c0, so its cold starts do not show a guard that stops sampling.

### Landing under the power row

The tree with the retimed gates read 10.332 mW at tt on the lock bench (commit da618c8). doc/blocks/power.md has the split by block and the changes that brought it under the row. Figures are from the schematic.

- A line_bias diode at a third of a pull-up, with a third of its two currents and without the 0.5 pF filter capacitor, saved 0.23 mW and was dropped again. Without the capacitor pbias rippled 15 mV peak to peak at the tt lock point against 4.3 mV, because each edge couples charge onto it through the pull-ups' gate-drain capacitance, and the rising spacings alternated by about 1.3 ps (1.50, 1.33 and 1.86 ps at tt, ss_hot and ff_cold against the 1 ps row). With the capacitor back the spacings came to 0.74 ps at tt, but the pole from vctrl to pbias fell to 28 MHz and the line took four measured runs to settle in the spacing bench. The narrower diode also did not copy a pull-up in the same ratio at every corner: the pull-up current at vmid was 5.6 % high at ss_cold and 6.9 % low at ff_hot_low (delay_line bench). Pull-ups of three 1 µm fingers with a one-finger diode were checked in DC only, in a scratch deck: at vctrl 0.5 V they still carried 1.0 % less than the 1:1 design at tt and 2.5 % less at ss_hot, because the narrow devices' output conductance differs and the diode and the pull-ups sit at different drain voltages. The power came from the output gates and buffers instead.
- With that diode the logic bench missed one case, a 5 % drift above 500 MHz at ss_hot. The model bench's 500 MHz ramp gave its first point at 0.52 V, where band 0 needed 1945 ps against the 1905 ps of 525 MHz, and the model holds the first point's delay below it. Part of it was the diode's ratio, and part the leading stage, which delays c0 by about 250 ps at ss_hot and so moved the reading of the first point 20 mV up the ramp. The 500 MHz ramp now starts at 0.15 vdd, so its first point lies below the control that 525 MHz needs.
- The new ramp moved the 400 MHz table's points in the bands that stop at ss_hot. The stopped taps then settled low where they had settled high, and six of the 56 cold starts at ss_hot did not settle. The four read in its log, from band 3 at 326 to 370 MHz, read below at vmid and ended in cal_fail, because band 3 has no slower band to move to. The search now lets band 3 try the faster band once when it reads below, so a line stopped in band 3 is left through band 2, and a reference truly below the range still ends in cal_fail one step later.
- The model bench's tuning run meant to stop counting taps after the first one that did not toggle in a front, but its test read the letters string, which always held k entries, so a later tap could still count an edge of the previous front. At tt_passive_high this stopped the bench with "band 2: c0 did not follow the reference edge". The test now reads the taps that toggled.
- Each gate buffered refc, gated it with ref_on and drove its own output NAND, so nine reference buffers switched in locked mode, when ref_on holds every reference NAND closed. The buffer and the NAND now sit once in reference_enable, which drives ref_b into the nine output NANDs, and in locked mode nothing after that NAND switches. ref_on now drives one NAND input, and its margin to the buffered reference rose from 0.63 to 0.71 ns at tt.
- The gates bench's balance case stopped at ss_hot and 500 MHz because it read the first stage 0.45 period after the clock edge, while that stage's q falls 709 ps after its clock there (retime page) and was still above 0.2 vdd at 900 ps. The stage is now read at 0.55 period, before the next trial's enable falls, and the case passes (balance_late_ps 243.8).
- The return sweep failed at ss, 1.71 V, −40 °C at 500 MHz, because the bypass gate's reference enable had not opened by the stop: los from the operating point falls on the third edge, and the enable needs two more falling edges of refc. It now runs seven cycles before the stop.

### The first clean-clone CI run of the landing

The CI run of commit 956d3c3 ended SIGNOFF FAIL on three benches, none of them on a figure.

- The agreement bench stopped at tt on the model's divergence test. The test compared the absolute errors of the last ten cycles after the step with those of cycles 2 to 11, so a model that settles away from D = T, here −9.04 ps against −5.04 ps on transistors, read as diverging when the first cycles after the step passed near zero. The test now takes each error about the error settled before the step, and a unit test keeps a loop with half its UP current, which settles more than 10 ps early, from being taken as diverging (it failed on the old test). On that run's files the bench then reads 10.80%.
- The gates bench at ff_cold and 400 MHz stopped because the divider's flip-flops sat between the rails before the first edge. Every gmin step failed there, and source stepping found a solution with a flip-flop in its metastable state. The flip-flops have no reset and any power-up state counts, so the deck now starts them from a forced low q with .ic, and they settle to a rail within 2 ns.
- The spacing bench without mismatch at ff_cold stopped because the operating point put vctrl at 402 mV, not 904.8. There too every gmin step failed, and the source stepping that followed did not keep the .ic on vctrl. The deck now also holds vctrl through 100 Ω by a switch that opens 2 ps into the run.

### Power with the kit cells' layouts and the logic

The lock bench read 9.832 mW locked at tt and passed the power row, but it took the kit cells from the kit's plain netlist, without junction areas or wire capacitance, and no bench counted the control logic. With the cells extracted from their layouts and the logic's power from its synthesized netlist (power bench, commit b7afe21 on the circuits of 01b6d23), the core read 10.134, 10.193 and 10.042 mW locked, in bypass and in hold, and 10.385 mW in bypass with the logic's 0.192 mW. The budget had left 0.17 mW of margin, less than the kit cells' own layouts add (PFD 0.248 against 0.169 mW, guard 0.147 against 0.083, dummy pins 0.239 against 0.157, divider 0.076 against 0.043). The power bench now judges that figure (row power_modes), and three changes gave back 0.63 mW (9.759 mW in bypass with the logic, schematic, the power bench on commit a9f0c0e).

- The leading stage and stage 9 drive no tap, and each drew as much as a line stage, about 0.47 mW at tt. Each now runs at about half the current, 0.25 and 0.26 mW less on the split bench. A stage 9 at a quarter of the current saved 0.33 mW but its full-size pull-downs, fighting a quarter of the current into a quarter of the capacitance, fell 2.4 times faster and took their gate charge from tap 8 earlier, so tap 8's clock came 0.9 ps late and the worst systematic spacing read 1.11 and 1.22 ps at tt and ss_hot. Stage 9 at half current with 1.5/0.35 pull-ups put spacing 3 0.15 to 0.26 ps shorter at every corner (worst 1.12 ps at ff_cold), which we take to be the halved gate-drain charge that each edge puts on the shared pbias, so its pull-ups keep the full width at twice the length.
- The first half-size leading stage had half of a tap's 5 fF of wire on each output. Stage 0's full-size inputs made lp rise 6% slower than with the full stage, tap 0's edges slowed by 3 to 5 ps, and the line's own error at stage 1 doubled (line_error_ps 3.05 against 1.46 ps, worst spacing 0.91 ps at tt). With 4 fF lp rises as before. A leading stage with 3/0.7 pull-ups, tried for the same pbias charge as stage 9's, carried less current and put spacing 8 at 310.82 ps at tt.
- The dummy kit flip-flops on c0 to c8 became their own input inverters (doc/blocks/power.md, Replica pins), 0.12 mW less with the extracted cells. The extracted kit pins are 0.74 fF heavier than the plain ones, so the replicas will have to carry that charge once the benches take the extracted cells (signoff/pending, kit_pin_layout_charge).
- Together the two half-current ends shorten spacing 4 at ff, 1.71 V, 125 °C to 311.37 ps, 1.13 ps from T/8, where each alone gives 0.93 to 0.95 ps (spacing bench without mismatch, copies of commit a9f0c0e). It is listed (spacing_nominal_ff_hot_low).
- signoff's netlist carries the plain definitions of the kit cells, and ngspice keeps the first definition of a subcircuit and ignores the rest with a warning, so the first power bench silently simulated the plain cells. The bench now drops them before including the extracted ones and fails on a redefinition warning.

### Cold start from a supply ramp

The startup bench (benches/startup) runs the search blocks on transistors from a supply ramped from 0 V in 10 ns, with the shipped logic in co-simulation, the reference running from the start and rst_n released a set hold after the ramp. At ss_hot and 500 MHz a release 100 ns after the ramp ended in cal_fail 0.387 µs after rst_n: band 1 read above, and so did band 0, the only band that holds 500 MHz there (schematic, search blocks, signoff sim of the bench as it was written on the circuits of a9f0c0e, 12 CPU minutes). line_bias filters its top reference through 200 kΩ and 1 pF, 0.31 µs at ss_hot with high passives as fitted to vtop in that run, so the line's pull-up current was still 13% low 1 µs after the ramp, while band 0 at vmid sits only a few percent under the guard window's top. A release 1 µs after the ramp locked in band 0, 0.847 µs after rst_n, with the current still 4 to 6% low at the band 0 read (the same bench and circuits, 44 CPU minutes). The logic does not wait for the bias, so the fix is a minimum reset hold after the supply is in range and the reference runs. At ss, 1.71 V and 500 MHz a hold of 0.1 or 0.5 µs ends in cal_fail and 1 µs locks, at 125 °C and at −40 °C alike (runs/startup_hold.txt). The stated hold is 2 µs, 6.5 time constants of the filter against 3.2 at 1 µs, and with it the bench locks at both temperatures at 250 and 500 MHz (runs/startup.txt). The circuits are unchanged.

- A co-simulation that could not load its module left ngspice exiting 0 with "Unable to open input file", so the bench now fails on that and on a port count mismatch, and also if preset is low at the release.
- signoff reads a command bench's figures by their bare names, so the first version's startup.locked lines were read as no figure at all.
