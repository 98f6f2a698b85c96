# Power

The power row (under 10 mW at typical) is judged on the lock bench in locked mode, where the core draws 9.832 mW at tt on the schematic (`signoff sim signoff/bietap.toml lock --corner tt`, circuits of commit 9d4e11b). The split bench puts a 0 V source in each block's supply and gives the same total by block, so a saving can be placed before it is made:

    benches/power/split CORNER BAND VCTRL MODE

It runs bietap_core closed from the given vctrl with the pump on, and averages the second half of 40 periods at the corner's rate. It is not a signoff bench and is not run in CI. The two runs below were made at tt in band 1 from 0.70 V, near the lock bench's lock point, on the circuits of commit 9d4e11b (schematic, about 3.5 CPU minutes each).

| Block | Locked (mW) | Bypass (mW) |
|---|---|---|
| delay line, eleven stages | 5.157 | 5.159 |
| output buffers, eight into 100 fF | 1.362 | 1.361 |
| tap receivers, nine | 0.778 | 0.766 |
| output gates 1 to 8 | 0.635 | 0.567 |
| line_bias | 0.425 | 0.425 |
| missing-edge detector | 0.338 | 0.338 |
| reference enable and gated reference | 0.063 | 0.218 |
| bias generator | 0.189 | 0.189 |
| charge pump | 0.173 | 0.173 |
| PFD | 0.169 | 0.169 |
| dummy pins on c0 to c8 | 0.157 | 0.157 |
| reference receiver | 0.135 | 0.135 |
| lock guard | 0.083 | 0.083 |
| gate 0 | 0.081 | 0.073 |
| divider | 0.043 | 0.043 |
| pulse_limit | 0.036 | 0.036 |
| vctrl monitor | 0.009 | 0.009 |
| total | 9.834 | 9.902 |

Bypass draws 0.068 mW more than locked mode, because the shared reference driver then switches the nine output NANDs' reference inputs.

## Every mode, with the kit cells from their layouts

The kit's plain cell netlist carries no junction areas and no wire capacitance, so the flip-flops and gates that we take from sky130_fd_sc_hd (the PFD, the guard, the dummy pins on c0 to c8, the divider and detector cells, the freeze gate) draw less on the lock bench than they will on silicon. `make kit-cells` (part of `make all`) runs benches/kit/extract, which extracts every kit cell that circuits/ instantiates, and buf_2, from the kit's Magic views with junction areas and coupling capacitance but no resistance. Each cell keeps the plain netlist's name, port order, device models and sizes, and the script stops on a missing cell, an unmapped port or a device count or size that differs from the plain netlist. Only the power bench and `benches/power/split --extracted` use them.

The power bench (`signoff sim signoff/bietap.toml power --corner tt`, row power_modes) runs bietap_core at the corner in one transient at T/100:

1. Preset at vmid in band 1, the logic's reset band, for 4 periods. The bench stops unless the guard reads band 1 inside the window there, since the search would otherwise move on.
2. Released (preset low, pd_en high) and closed for 40 periods. This takes band 1's error at vmid (about 290 ps at tt) close enough to lock for the drift test below.
3. Locked: inner low and en_tap high.
4. Bypass: en_tap low, and en_ref high two clk_div8 cycles (16 periods) later.
5. Hold: hold high and en_ref low, and en_tap high two clk_div8 cycles later.

Every logic pin is driven by an extracted buf_2 on a supply of its own, the reference comes from 50 ohm with 100 ps edges, and out1 to out8 drive 100 fF each. The core's supply is averaged over the last 20 ns of each mode, 4 periods after its last pin change. The loop still runs in bypass, so the bench fails if the mean c8 error there differs from locked mode's by more than 2 ps (it moved by 1.17 ps).

benches/power/logic gives the control logic's own power. It synthesizes rtl/bietap_control.sv with rtl/synth.tcl on the tt Liberty, runs the netlist in Icarus on the kit's functional Verilog models with unit delays through reset, the search and lock into each mode (bypass and hold entered through the CTRL register, in that order), and dumps 256 clk_div8 cycles of each settled mode with every input still. OpenSTA reads each VCD at a 20 ns clock (400 MHz reference) and reports the power, and the script fails if any pin has no activity from the VCD.

The run below is `signoff sim signoff/bietap.toml power --corner tt` at commit b7afe21, whose circuits are those of 01b6d23 (schematic, kit cells extracted from layout).

| Mode | Core (mW) | Logic (mW) | Sum (mW) |
|---|---|---|---|
| locked | 10.134 | 0.192 | 10.326 |
| bypass | 10.193 | 0.192 | 10.385 |
| hold | 10.042 | 0.192 | 10.234 |

The row takes the hungriest core mode with its logic power, 10.385 mW in bypass, which is over 10 mW, so power_modes is open in signoff/pending. On the kit's plain cell netlist the same transient read 9.832, 9.891 and 9.736 mW for locked, bypass and hold (signoff sim at tt, commit 29d05ce, whose netlist from signoff still carried the plain cells ahead of the extracted ones), so the logic alone would take bypass to 10.083 mW. signoff's netlist brings the plain definitions of the kit cells it uses, and ngspice keeps the first definition of a subcircuit, so Run drops them when it is given the extracted cells, and the bench fails on any redefinition of a kit cell in its log. The logic's figure hardly moves with the mode because its sequencer timer counts on every cycle once locked, and 96% of it is the flip-flops' internal power. The transient took 18.3 CPU minutes on a host busy with other benches, against about 8 that we aimed at. Beside the bench's previous run the host ran the open core at 26.0 ns per CPU minute at T/100 (make rate), so the bench's 290 ns cost about 1.6 times the open core's rate. At the 39.4 ns per CPU minute of the quiet host of the recorded CI run that would be about 12 CPU minutes, an estimate that no run has confirmed.

The split bench with `--extracted` places the extra 0.3 mW (tt, band 1 from 0.70 V, circuits of commit 01b6d23, which are those of 9d4e11b, so the plain column is the locked run above).

| Block | Plain cells, locked (mW) | Extracted cells, locked (mW) | Extracted cells, bypass (mW) |
|---|---|---|---|
| PFD | 0.169 | 0.248 | 0.248 |
| dummy pins on c0 to c8 | 0.157 | 0.239 | 0.239 |
| lock guard | 0.083 | 0.147 | 0.147 |
| divider | 0.043 | 0.076 | 0.076 |
| missing-edge detector | 0.338 | 0.359 | 0.359 |
| tap receivers, nine | 0.778 | 0.795 | 0.783 |
| total | 9.834 | 10.135 | 10.200 |

The rest of the blocks read as on the plain cells within 0.005 mW.

## Getting under 10 mW

With the retimed gates, the shared reference retimer, the detector's backstop, pulse_limit and the leading line stage together, the lock bench read 10.332 mW at tt (commit da618c8). The split of that tree, made with an earlier form of the split bench that took the lock bench's run folder, showed where the 0.33 mW could come from. The line and the tap receivers set the tap spacing and were left alone.

| Change | Saved at tt (mW), split before and after |
|---|---|
| the gates' retiming flip-flops and backstop clear clocked by the tap, without a clock buffer | 0.168 over nine gates, less 0.042 more in the tap receivers |
| one reference buffer and reference NAND in reference_enable for all nine gates, in place of one in each gate | 0.168 |
| the output buffers' second inverter at three quarters of its size | 0.079 |
| the guard clock-buffer copies on c1 to c8 with their second stage as gate capacitance only | 0.057 |
| no output buffer behind gate 0, an 8 fF capacitor in its place | 0.047 |
| the backstop comparator at a quarter of its currents | 0.030 |

In locked mode ref_on holds every reference NAND closed, yet each gate's reference buffer still switched with refc, and the eight gate pins on refc loaded the reference receiver. Gated once, the reference path switches only its two buffer inverters in locked mode, and refc carries one pin instead of nine.

The smaller second inverter of the output buffer gives 94 and 103 ps fall and rise into 100 fF at tt instead of 76 and 82 ps, with 2.87 ps of duty distortion (output_buffer bench). The first inverter, which sets most of the buffer's mismatch in the spacing samples (doc/blocks/spacing.md), was kept.

A line_bias diode at a third of a pull-up saved another 0.23 mW but was dropped, because the line then rippled, settled slowly and did not keep its ratio over the corners (doc/design_notes.md, Landing under the power row).

## Stage 9 at half current

Stage 9 of the line drives no tap. It is there so that tap 8 carries the same load as every other tap, and that load is the gate of its two pull-downs. It is now a copy of a line stage with its pull-downs kept and the rest at about half the current (Delay line, line bias, reference receiver and tap receivers, section Stage 9 at half current). The split bench at tt in band 1 from 0.70 V, before on the circuits of commit 01b6d23 and after on this change (schematic, 3.5 to 3.8 CPU minutes a run):

| Block | Locked before (mW) | Locked after (mW) | Bypass before (mW) | Bypass after (mW) |
|---|---|---|---|---|
| delay line | 5.157 | 4.897 | 5.159 | 4.899 |
| line_bias | 0.425 | 0.425 | 0.425 | 0.426 |
| every other block | 4.252 | 4.252 | 4.318 | 4.317 |
| total | 9.834 | 9.574 | 9.902 | 9.642 |

The change saves 0.260 mW in both modes, a little over half of one stage's 0.47 mW. The lock bench reads 9.573 mW at tt against 9.832 mW before (`signoff sim signoff/bietap.toml lock --corner tt`). That is less than half of the 0.6 mW that the kit cells' layout parasitics and the control logic are expected to add. A stage 9 at a quarter of the current saved 0.333 mW (9.501 mW locked, 9.569 mW bypass) but put tap 8's clock late, and it was not kept.

## Half-size leading stage

The line's leading stage now runs at half the current of a line stage (the line's page, Half-size leading stage). The split bench at tt in band 1 from 0.70 V, on commit 01b6d23 with the full stage and on commit 2ca04b8 with the half stage (schematic, 3.3 to 3.7 CPU minutes a run):

| Block | Locked, full stage (mW) | Locked, half stage (mW) | Bypass, full stage (mW) | Bypass, half stage (mW) |
|---|---|---|---|---|
| delay line | 5.157 | 4.913 | 5.159 | 4.913 |
| reference receiver | 0.135 | 0.130 | 0.135 | 0.130 |
| total | 9.834 | 9.585 | 9.902 | 9.650 |

No other block moved by more than 0.001 mW. The line gives 0.244 mW back and the reference receiver, with half the gate load on ip and in, another 0.005 mW. The lock bench at tt reads 9.586 mW in locked mode, against 9.832 mW before.


## Replica pins on the receiver outputs

Every receiver output carries one PFD-type clock pin, one guard data pin, one guard clock-buffer input and one output gate. Where the real pin is missing, a dummy stands in: a clock pin on c1, c2, c3, c4, c6 and c7, and a guard data pin on c0, c4, c7 and c8. The dummies were whole kit flip-flops (dfrtp_1 clocked by the tap, dfxtp_1 with the tap on D), so their internal clock inverters and latch nodes switched every period. Each is now the kit cell's own input inverter with a 2 fF wire on its output:

| Dummy | Devices |
|---|---|
| dfrtp_1 CLK (XPCN/XPCP on c1, c2, c3, c4, c6, c7) | nfet 0.42/0.15, hvt pfet 0.64/0.15 |
| dfxtp_1 D (XGDN/XGDP on c0, c4, c7, c8) | nfet 0.42/0.15, hvt pfet 0.42/0.15 |

The inverter carries nothing of the cell behind it. The charge that a gate pin draws over a whole edge is the gate charge after the edge less the charge before it, and both are set by the settled node voltages, so the load on the inverter's output does not reach the tap. A trial deck at tt with the dfrtp_1's second clock inverter and four clocked pass-gate gates as gate-only devices on the replica's output read the same pin charge within 0.005%, crossed 0.15 ps later than the kit pin on the rising edge (0.01 ps without them) and drew 7.9 µW against 4.0 µW.

The pin_replicas bench (`benches/blocks/run pin_replicas CORNER`) drives each replica, the kit pin it stands for and the same kit pin extracted from layout (build/kit, `make kit-cells`) from drivers of its own, each with a tap receiver's output stage, and integrates the current into the pin over the fourth rising and falling edges. The kit pins are wired as the dummies were, the dfrtp_1 with D and RESET_B on vss and the dfxtp_1 with CLK on vss. The figures below are on the circuits of commit 2e14b93 (schematic, kit cells plain unless marked extracted). The passive crossings read as tt, since none of these pins holds a kit resistor or capacitor.

| Corner | Clock pin, kit (fF, rise) | Replica/kit, rise and fall | Data pin, kit (fF, rise) | Replica/kit, rise and fall |
|---|---|---|---|---|
| tt | 1.331 | 1.00005, 1.00001 | 1.090 | 1.00028, 1.00002 |
| ss_hot | 1.322 | 1.00019, 1.00002 | 1.070 | 0.99969, 1.00047 |
| ff_cold | 1.356 | 1.00003, 0.99999 | 1.122 | 0.99965, 1.00004 |
| ss_cold | 1.232 | 0.99996, 1.00000 | 1.015 | 1.00003, 1.00032 |
| ff_hot_low | 1.421 | 0.99990, 1.00006 | 1.158 | 1.00028, 1.00008 |
| tt_passive_high, tt_passive_low | 1.331 | 1.00005, 1.00001 | 1.090 | 1.00028, 1.00002 |

Every replica is within 0.05% of its kit pin. Its pin crosses half supply at most 0.03 ps (clock) and 0.17 ps (data, rising, at ss_cold) after the kit pin's. At tt a clock replica draws 4.00 µW from its supply against 6.90 µW for the plain kit cell and 17.38 µW for the extracted one, and a data replica 3.77 µW against 7.13 and 12.19 µW.

The extracted kit pins are heavier than the plain ones, by 0.74 fF at tt (2.071 against 1.331 fF for the clock pin, 1.829 against 1.090 fF for the data pin), which is 1.52 to 1.60 times the plain clock pin and 1.64 to 1.73 times the plain data pin over the seven corners. It is the wiring of the CLK or D net inside the cell, 0.27 fF (clock) and 0.52 fF (data) to the rails and to nodes that stand still, and 0.24 and 0.11 fF to the inverter's own output, which counts twice because it swings the other way. Into a lone driver of tap receiver strength the extracted pin crosses 1.6 to 2.7 ps (clock) and 2.1 to 3.4 ps (data) later than the plain one. The PFD's clock pins on c0 and c8 and the guard's data pins on c1, c2, c3, c5 and c6 are real kit cells and will carry this on silicon, while c4 and c7 now carry replicas for both pins. When the core is drawn, each replica must therefore carry its kit pin's layout charge (2.07 and 1.83 fF at tt), or c4 and c7 will run early against their neighbours, by about 2 ps going by the shifts above. Before this change the same held for c5, whose retime pin in the PFD is a replica too.

The split bench with `--extracted` at tt in band 1 from 0.70 V, before (commit bf1b96e) and after (commit 2e14b93), schematic:

| Block | Locked, before (mW) | Locked, after (mW) | Bypass, before (mW) | Bypass, after (mW) |
|---|---|---|---|---|
| dummy pins on c0 to c8 | 0.239 | 0.126 | 0.239 | 0.126 |
| tap receivers, nine | 0.795 | 0.785 | 0.783 | 0.773 |
| total | 10.135 | 10.012 | 10.200 | 10.077 |

The other blocks moved by 0.001 mW or less. The replicas save 0.123 mW in both modes, 0.113 mW in the pins' own supply and 0.010 mW in the tap receivers, which no longer drive the extracted cells' pin wiring. The split run took 162 CPU seconds against 213 before, since ten flip-flops fewer are simulated.

The replicas hold the tap loads as they were. The spacing bench without mismatch (`signoff sim signoff/bietap.toml spacing_nominal --corner C`, schematic) gives the rising spacings below, before (commit bf1b96e) and after (commit 2e14b93), in ps against T/8 = 312.5 ps.

| Spacing | tt before | tt after | ss_hot before | ss_hot after | ff_cold before | ff_cold after |
|---|---|---|---|---|---|---|
| 1 | 312.98 | 312.98 | 312.76 | 312.77 | 312.96 | 312.95 |
| 2 | 312.83 | 312.83 | 312.80 | 312.80 | 313.01 | 313.03 |
| 3 | 311.67 | 311.62 | 311.74 | 311.64 | 311.62 | 311.63 |
| 4 | 312.30 | 312.34 | 312.39 | 312.50 | 312.16 | 312.12 |
| 5 | 312.54 | 312.54 | 313.02 | 313.00 | 312.91 | 312.90 |
| 6 | 313.21 | 313.16 | 312.31 | 312.20 | 312.74 | 312.81 |
| 7 | 312.11 | 312.10 | 312.21 | 312.22 | 311.95 | 311.89 |
| 8 | 312.55 | 312.61 | 313.11 | 313.21 | 312.66 | 312.70 |
| worst against T/8 | 0.83 | 0.88 | 0.76 | 0.86 | 0.88 | 0.87 |

No spacing moved by more than 0.11 ps, and the row systematic_spacing still holds every rising spacing within 1 ps of T/8, with 0.88 ps at worst. The falling spacings moved by 0.12 ps at most. The lock bench at tt (`signoff sim signoff/bietap.toml lock --corner tt`, schematic, commit 2e14b93) locks with phase_error_ps 7.36, duty2_pct 50.99 and power_mw 9.802, against 7.03 ps, 50.99% and 9.832 mW in the CI run of commit 94c6092 (runs/ci.txt), whose circuits are those of bf1b96e.

The power bench at tt (`signoff sim signoff/bietap.toml power --corner tt`, schematic) read the figures below on a copy of commit bf1b96e and on commit 2e14b93.

| Mode | Core before (mW) | Core after (mW) | Sum with logic, after (mW) |
|---|---|---|---|
| locked | 9.832 | 9.801 | 9.993 |
| bypass | 9.891 | 9.860 | 10.052 |
| hold | 9.736 | 9.706 | 9.898 |

These are not the extracted figures of the table above. signoff's netlist already holds the plain kit cells that the blocks use, and ngspice keeps the first definition of a subcircuit, so the extracted dfrtp_1, dfxtp_1, dfxbp_1, nand2_1 and and2_1 that the bench includes after it are ignored ("redefinition of .subckt ... ignored" in power.log). Only or3_1 and buf_2 come from layout. The core's locked figure therefore equals the lock bench's 9.832 mW before the change, and the bench shows the plain saving of 0.031 mW where the extracted split shows 0.123 mW. The transient took 1018 CPU seconds after the change against 1146 before.
