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

Bypass draws 0.068 mW more than locked mode, because the shared reference driver then switches the nine output NANDs' reference inputs. Hold mode was not run, and bypass is not yet printed by any signoff bench.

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

