# Design notes

These notes keep what went wrong on the way to a locking loop, with its cause and its fix, and the measured figures that the sizes rest on. Each block's own design and figures are in doc/blocks/. Every figure here is from the schematic with junction areas and estimated wire loads, and names the command that made it.

## Closing the loop

The blocks were designed in parallel against the port orders and interface levels of the plan, each on its own testbench, and the loop was then closed on transistors in one step. We did not close the loop on behavioural stand-ins first. The first closed run (`benches/lock/run` at tt, band 1) locked from 468 ps of preset error within about 80 ns, so no stand-in was needed to find a fault, and none was written.

| Symptom | Cause | Fix |
|---|---|---|
| The loop filter's first 0.3 pF gave an estimated bandwidth of 18 MHz at tt, well above the 10 MHz design point. | It was sized from a hand estimate of Kdl = 1.6 ns/V. The delay_line bench measured 4.24 ns/V at the 400 MHz lock point (band 1, vctrl 0.823 V). | C = Kdl·Icp·fref/(2π·10 MHz) = 0.54 pF, from the measured Kdl and Icp = 20 uA. |
| The vctrl, band, bias, threshold, refc, ip, in, up and dn nets carried their estimated wire load twice. | bietap_core.spice added a route load to nets that the driving block already loads in its own file. | The core now loads only the tap-receiver outputs c0 to c8 (10 fF each for the route to the PFD, guard and gates), freeze and los. |
| A 35 ns open-loop run of the core at a T/200 step took about 70 s of CPU, which would have put one lock bench near 20 CPU minutes a corner. | ngspice's default sparse solver on a circuit of about 1800 MOSFETs. | The lock decks use KLU for the transient (`.option klu`), and the same deck then took 36 s. KLU is not used for `.noise`. |

The band is chosen as the search would choose it: four short open-loop runs at vmid (preset high, pump frozen, PFD off) give the line delay D of each band, followed tap by tap so that a D above T is not folded, and the band whose D/T lies inside the guard's window (0.8 to 1.33) and nearest to 1 is taken. Two more runs at the inner thresholds give the band's gain, and vctrl is preset for 14% of T of error. A last open-loop run at the preset confirms the error and gives the c5 edge on which pd_en is raised, which is the worst phase for the first retiming flip-flop.

| Corner | Band | Preset error (ps) | locked | phase_error_ps | duty2_pct | power_mw |
|---|---|---|---|---|---|---|
| tt | 1 | 464 | 1 | 2.55 | 50.29 | 6.566 |
| ss_hot | 1 | 454 | 1 | 8.63 | 50.52 | 5.901 |
| ff_cold | 3 | 451 | 1 | 2.18 | 50.14 | 8.308 |

These are from the CI run recorded in runs/ci.txt. At vmid the line is only about 4% slower at ss_hot than at tt (the band runs of the lock bench). vmid follows the supply, and the tuning pfet runs at low overdrive, where a falling threshold at high temperature can offset the loss of mobility. We have not separated the two, and the line bench at each corner will show the whole tuning range.

## Size and simulation rate

bietap_core holds 1937 MOSFETs (the kit flip-flops and gates counted by their transistors), 39 res_high_po resistors and 44 MIM capacitors, counted from the netlist that the lock bench simulates. The rate below is ngspice 45 with one thread, KLU, trap integration and a maximum step of T/200 on the whole core, taken from the CPU times that the lock bench writes to cpu.txt in its run folder.

| Corner | Lock run, 400 ns (CPU s) | Rate (ns per CPU minute) | Open-loop run, 25 ns at T/100 (CPU s) | Whole lock bench (CPU min) |
|---|---|---|---|---|
| tt | 396 | 61 | 16 to 20 | 8.7 |
| ss_hot | 349 | 69 | 15 to 23 | 7.9 |
| ff_cold | 395 | 61 | 21 to 31 | 9.6 |

These are from the CI run recorded in runs/ci.txt, whose lock benches ran side by side with the return sweeps on the 8-core machine. An earlier whole run with more jobs on the machine gave 462, 442 and 493 CPU seconds for the same lock runs, so the rate moves by about 20% between runs.

## Design failures by block

Each block's design, its figures and the commands that made them are in doc/blocks/. The failures met on the way are kept here.

### Delay line, reference receiver and tap receivers

- Tuning pfets at twice minimum length barely tuned. With l=0.3 the measured pfet threshold is 0.88 to 0.94 V, so the device was nearly off from vctrl 0.8 V upwards and the delay changed by only 1.3 times over the window. The tuning pfets now use minimum length (threshold about 0.63 to 0.70 V), which gives a 2.2 times range in the final sizing.
- A single self-biased amplifier in the tap receiver gave about -100 ps of duty distortion, because its rising and falling outputs have different strengths. Two mirrored amplifiers with a cross-coupled pair bring it to -8.3 ps.
- The first reference receiver gave 26 ps of duty distortion on ip with 2:1 pfet to nfet inverters. Wider pfets in the chain, a stronger cross-coupled pair and 1 um output pfets bring it to 9.8 ps.
- Slow points driven at 400 MHz read far too long (band 3 at vctrl 1.05 V read 10.2 ns), because the nodes cannot complete their swing in a half period. The line bench now reruns every point at its own rate 1/D.
- With 9.2 fF and 18.5 fF band capacitors and 1.26 um tuning pfets the line locked 400 MHz at vctrl 0.68 V and drew 3.10 mW. Smaller capacitors (7.6 and 15.2 fF) and 1.68 um tuning pfets moved the lock to 0.78 V at 2.97 mW, with the fast end at 714 MHz.
- The fast end was still short of 750 MHz. 2 um tuning pfets, and receiver input pairs cut from 1/0.5 um to 0.84/0.42 um to lighten the tap node, give 790 MHz with the lock at 0.82 V and 2.94 mW.

### PFD, charge pump and loop filter

The first PFD had a kit buffer between the NAND and the AND2. The overlap was 420 to 440 ps at tt, which would pass 500 ps at the slow corner. The AND2's two internal stages already keep RESET_B low for 318 ps, longer than a flip-flop needs to clear, so the buffer was removed and the overlap is now 334 ps.

The first pump drove the steering switches directly from NANDs (PMOS side) and NORs (NMOS side). The PMOS switch only conducts when its gate is within about 0.15 V of ground, and the NMOS switch only above about 1.4 V, so both switches of a pair were off for tens of picoseconds during each transfer. The switch source nodes then dipped by 70 to 90 mV and refilled from vctrl, which gave 14 ps of net UP charge per cycle at zero lead. The fix was to add skewed inverters after the logic gates, so the pair always makes before it breaks.

After that change the pump still delivered 10 ps of net DN charge per cycle, and the offset barely moved with gate strength. The PMOS switch wells had been tied to their common source node. Moving the wells to vdd removed the well capacitance from that node and brought the offset to within 3 ps over 0.55 to 1.05 V. Halving the PMOS switch width gave a similar result, which suggests that injection from the PMOS switches dominated the residual.

The complement outputs of the PFD first had skews of -5 to -22 ps, the pass gate being faster than the inverter on the falling edge. A wider PMOS in the first inverter (1.26 um) and a narrower pass-gate PMOS (0.6 um) brought all four skews within 3 ps.

In the first PFD testbench one reference driver fed every flip-flop under test, so ref carried four clock pins against one on each fb. That showed up as a false 10 ps lead. Each case now has its own reference driver.

### Bias generator, vctrl monitor and missing-edge detector

1. The first reference core used pfets of W/L = 4/2. The kit's pfet needs about 1.4 V of Vsg at that density, so the nfet drain fell to 0.14 V and the nfet went into triode. Widening the pfets to W/L = 10/2 (1.19 V at 5 µA) fixed it.
2. With a 40 µA ladder (11 kΩ at vmid), the preset through a gate of nfet 2/0.15 and pfet 4/0.15 took 20.9 ns from 0 V and 24.3 ns from vdd to come within 10 mV. A 50 µA ladder brought this to 17.0 and 20.1 ns for 18 µW more. Through the loop filter's own, narrower gate it is 17.6 and 23.1 ns.
3. The detector's first timing capacitor (85 fF) gave a 14.2 ns timeout, because the precharge device and the Schmitt gates add about 35 fF. 56 fF gives 10.6 ns.
4. Equal cross-coupled ratios (1.5) gave 21 mV of hysteresis on the nfet comparator and 52 mV on the pfet one. Ratios of 1.8 and 1.3 give 28 and 35 mV.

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

### Lock guard, output gate, output buffer and divide-by-eight

- The first guard buffer (0.42/0.84 then 0.84/1.68 µm inverters) gave 118 ps against a target near 46 ps, which left c5 with 130 ps less margin than c3. The sampling edge alone matters, so the inverters were skewed (1.3 µm pull-down, then 4.2 µm pull-up). That gives 52.8 ps against 54.9 ps and margins of 293 and 290 ps.
- The guard testbench clocks came out of the kit inverters 13 ps short of a 50% duty, which moved both margins by about 16 ps. The bench now widens the source pulses until c1 is high for T/2.
- With 1 µm series devices in the first NANDs the gate rose 10.6 ps later than it fell. 1.3 µm series devices and a 2.6 µm output pull-up bring that to 4.4 ps.
- The buffer, balanced to 1.4 ps behind a kit inverter, gave 12.8 ps of path duty distortion behind the gate, because the gate's output edges differ from an inverter's. A 2.65 µm first pull-up gives 8.0 ps behind the gate and 3.3 ps behind the inverter.
- In the testbenches, vectors made after one `tran` disappear when the next `tran` opens a new plot, which voided the first bisection. The control loops now copy each run's measurements into variables and return to the const plot.

### Lock measurement code

A row cut inside its last field still parses: `-2.00000000e-03` cut to `-2.000000` is a valid number, so a truncated file measured normally. ngspice ends every row with a line end, so the reader now rejects a final row without one.

A supply that carries no current gave `power_mw = -0.000`, because −vdd times zero is negative zero. The power is now printed as its absolute value after the sign check.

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
