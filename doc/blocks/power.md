# Power

The specification's power row (under 10 mW at typical) is judged twice. The lock bench prints the locked core's supply power (row power, lock.power_mw) on the same netlists as every other bench, and the power bench prints the worst of locked, bypass and hold with the kit cells taken from their layouts and the control logic counted (row power_modes, power.worst_mw). The power bench is the stricter of the two and is the one that sets the budget.

| Mode at tt, 400 MHz | Core (mW) | Logic (mW) | Sum (mW) |
|---|---|---|---|
| locked | 9.508 | 0.192 | 9.700 |
| bypass | 9.567 | 0.192 | 9.759 |
| hold | 9.414 | 0.192 | 9.606 |

These are from `signoff sim signoff/bietap.toml power --corner tt` on the circuits of commit a9f0c0e (schematic, kit cells extracted from layout), and the CI run recorded in runs/ci.txt printed the same. Bypass is the worst mode, because the shared reference driver then switches the nine output NANDs' reference inputs, and it leaves 0.24 mW to the row. The lock bench reads 9.297 mW locked at tt on the kit's plain cell netlist.

## Power bench

The kit's plain cell netlist carries no junction areas and no wire capacitance, so the flip-flops and gates that we take from sky130_fd_sc_hd (the PFD, the guard, the divider and detector cells, the freeze gate) draw less there than they will on silicon. `make kit-cells` (part of `make all`) runs benches/kit/extract, which extracts every kit cell that circuits/ instantiates, and buf_2, from the kit's Magic views with junction areas and coupling capacitance but no resistance. Each cell keeps the plain netlist's name, port order, device models and sizes, and the script stops on a missing cell, an unmapped port, or a device count or size that differs from the plain netlist. signoff's netlist already carries the plain cells, and ngspice keeps the first definition of a subcircuit, so the bench drops those definitions before it includes build/kit and fails on any redefinition warning in its log. Only the power bench and `benches/power/split --extracted` use the extracted cells (signoff/pending, kit_pin_layout_charge).

The bench runs bietap_core at the corner in one transient at T/100:

1. Preset at vmid in band 1, the logic's reset band, for 4 periods. The bench stops unless the guard reads band 1 inside the window there, since the search would otherwise move on.
2. Released (preset low, pd_en high) and closed for 40 periods, which brings band 1's error at vmid (about 290 ps at tt) to within a few ps.
3. Locked: inner low and en_tap high.
4. Bypass: en_tap low, and en_ref high two clk_div8 cycles (16 periods) later.
5. Hold: hold high and en_ref low, and en_tap high two clk_div8 cycles later.

Every logic pin is driven by an extracted buf_2 on a supply of its own, the reference comes from 50 Ω with 100 ps edges, and out1 to out8 drive 100 fF each. The core's supply is averaged over the last 20 ns of each mode, 4 periods after its last pin change. The loop still runs in bypass, so the bench fails if the mean c8 error there differs from locked mode's by more than 2 ps.

benches/power/logic gives the control logic's power. It synthesizes rtl/bietap_control.sv with rtl/synth.tcl on the tt Liberty, runs the netlist in Icarus on the kit's functional Verilog models with unit delays through reset, the search and lock into each mode (bypass and hold entered through the CTRL register), and dumps 256 clk_div8 cycles of each settled mode with every input still. OpenSTA reads each VCD at a 20 ns clock and reports the power, and the script fails if any pin has no activity from the VCD. The figure hardly moves with the mode, because the sequencer's timer counts on every cycle once locked and 96% of the power is the flip-flops' internal power. It stands in until the routed flow gives the logic's power.

## Power by block

The split bench puts a 0 V source in each block's supply and gives the same total by block, so a saving can be placed before it is made:

    benches/power/split [--extracted] CORNER BAND VCTRL MODE

It runs bietap_core closed from the given vctrl with the pump on, and averages the second half of 40 periods at the corner's rate. It is not a signoff bench and is not run in CI. The runs below were made at tt in band 1 from 0.70 V, near the lock point, with the extracted kit cells, on the circuits of commit a9f0c0e (schematic, about 3 CPU minutes each).

| Block | Locked (mW) | Bypass (mW) |
|---|---|---|
| delay line, eleven stages | 4.658 | 4.659 |
| output buffers, eight into 100 fF | 1.362 | 1.361 |
| tap receivers, nine | 0.786 | 0.773 |
| output gates 1 to 8 | 0.635 | 0.567 |
| line_bias | 0.425 | 0.425 |
| missing-edge detector | 0.359 | 0.359 |
| PFD | 0.248 | 0.248 |
| reference enable and gated reference | 0.063 | 0.218 |
| bias generator | 0.189 | 0.189 |
| charge pump | 0.174 | 0.174 |
| lock guard | 0.146 | 0.146 |
| reference receiver | 0.133 | 0.133 |
| dummy pins on c0 to c8 | 0.126 | 0.126 |
| gate 0 | 0.082 | 0.073 |
| divider | 0.076 | 0.076 |
| pulse_limit | 0.040 | 0.040 |
| vctrl monitor | 0.009 | 0.009 |
| total | 9.509 | 9.577 |

The kit cells' layouts add about 0.2 mW over their plain netlists, in the PFD (0.248 against 0.169 mW), the guard (0.146 against 0.083), the divider (0.076 against 0.043) and the detector's counter (0.359 against 0.338 for the whole detector).

## Where the budget comes from

The line and the tap receivers set the tap spacing, so the budget is met around them. These parts of the design exist for power. Each saving is the split bench's total at tt in band 1 from 0.70 V, on the tree before and after the part alone (schematic):

| Part | Saved at tt (mW) | Trees |
|---|---|---|
| leading stage at half the widths, capacitors and wire of a line stage (the line's page) | 0.25 | 01b6d23 and 2ca04b8, plain kit cells |
| stage 9 with a line stage's pull-downs and the rest at about half the current (the line's page) | 0.26 | 01b6d23 and daefb39, plain kit cells |
| dummy pins as the kit cells' input inverters alone (below) | 0.12 with the extracted cells | bf1b96e and 2e14b93, extracted kit cells |
| one reference buffer and reference NAND in reference_enable for all nine gates, in place of one in each gate | 0.17 | from da618c8 on, plain kit cells |
| the gates' retiming flip-flops and backstop clear clocked by the tap, without a clock buffer | 0.13 net | from da618c8 on, plain kit cells |
| the output buffers' second inverter at 3/8.25 µm | 0.08 | from da618c8 on, plain kit cells |
| the guard clock-buffer copies on c1 to c8 with their second stage as gate capacitance only | 0.06 | from da618c8 on, plain kit cells |
| no output buffer behind gate 0, an 8 fF capacitor in its place | 0.05 | from da618c8 on, plain kit cells |
| the backstop comparator at a quarter of its currents | 0.03 | from da618c8 on, plain kit cells |

The smaller second inverter of the output buffer gives 94 and 103 ps fall and rise into 100 fF at tt instead of 76 and 82 ps, with 2.87 ps of duty distortion (output_buffer bench). The first inverter, which sets most of the buffer's mismatch in the spacing samples (doc/blocks/spacing.md), keeps its size.

## Replica pins

Every receiver output carries one PFD-type clock pin, one guard data pin, one guard clock-buffer input and one output gate. Where the real pin is missing a dummy stands in, a clock pin on c1, c2, c3, c4, c6 and c7 and a guard data pin on c0, c4, c7 and c8. Each dummy is the kit cell's own input inverter with a 2 fF wire on its output, and carries nothing of the cell behind it:

| Dummy | Devices |
|---|---|
| dfrtp_1 CLK (XPCN/XPCP on c1, c2, c3, c4, c6, c7) | nfet 0.42/0.15, hvt pfet 0.64/0.15 |
| dfxtp_1 D (XGDN/XGDP on c0, c4, c7, c8) | nfet 0.42/0.15, hvt pfet 0.42/0.15 |

The charge that a gate pin draws over a whole edge is set by the settled node voltages before and after it, so the load on the inverter's output does not reach the tap. With the dfrtp_1's second clock inverter and clocked pass-gate gates added to a replica's output as gate-only devices, a trial deck at tt read the same pin charge within 0.005% and twice the replica's power.

The pin_replicas bench (`benches/blocks/run pin_replicas CORNER`) drives each replica, the kit pin it stands for and the same kit pin extracted from layout from drivers of their own, each a tap receiver's output stage, and integrates the current into the pin over a rising and a falling edge. The kit pins are wired as the dummies were, the dfrtp_1 with D and RESET_B on vss and the dfxtp_1 with CLK on vss. The figures are on the circuits of commit 2e14b93, whose replicas are those of today (schematic).

| Corner | Clock pin, kit (fF, rise) | Replica/kit, rise and fall | Data pin, kit (fF, rise) | Replica/kit, rise and fall |
|---|---|---|---|---|
| tt | 1.331 | 1.00005, 1.00001 | 1.090 | 1.00028, 1.00002 |
| ss_hot | 1.322 | 1.00019, 1.00002 | 1.070 | 0.99969, 1.00047 |
| ff_cold | 1.356 | 1.00003, 0.99999 | 1.122 | 0.99965, 1.00004 |
| ss_cold | 1.232 | 0.99996, 1.00000 | 1.015 | 1.00003, 1.00032 |
| ff_hot_low | 1.421 | 0.99990, 1.00006 | 1.158 | 1.00028, 1.00008 |
| tt_passive_high, tt_passive_low | 1.331 | 1.00005, 1.00001 | 1.090 | 1.00028, 1.00002 |

Every replica is within 0.05% of its kit pin and crosses half supply at most 0.17 ps after it. At tt a clock replica draws 4.00 µW against 6.90 µW for the plain kit cell and 17.38 µW for the extracted one, and a data replica 3.77 µW against 7.13 and 12.19 µW.

The extracted kit pins are 0.74 fF heavier than the plain ones at tt (2.071 against 1.331 fF for the clock pin, 1.829 against 1.090 fF for the data pin), from the wiring of the CLK or D net inside the cell. The PFD's clock pins on c0 and c8 and the guard's data pins on c1, c2, c3, c5 and c6 are kit cells and will carry it on silicon, while c4 and c7 carry replicas for both pins. The replicas must therefore carry their kit pin's layout charge once the benches take the extracted cells, or c4 and c7 run early (signoff/pending, kit_pin_layout_charge).
