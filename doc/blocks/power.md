# Power

The power row (under 10 mW at typical) is judged on the lock bench in locked mode, where the core draws 9.848 mW at tt on the schematic (`signoff sim signoff/bietap.toml lock --corner tt`, commit 4033f3c). The split bench puts a 0 V source in each block's supply and gives the same total by block, so a saving can be placed before it is made:

    benches/power/split CORNER BAND VCTRL MODE

It runs bietap_core closed from the given vctrl with the pump on and averages the second half of 40 periods at the corner's rate. It is not a signoff bench and is not run in CI. The two runs below were made at tt in band 1 from 0.70 V, near the lock bench's lock point, on the circuits of commit 4033f3c (schematic, 3.6 and 3.4 CPU minutes).

| Block | Locked (mW) | Bypass (mW) |
|---|---|---|
| delay line, eleven stages | 5.155 | 5.156 |
| output buffers, eight into 100 fF | 1.441 | 1.440 |
| tap receivers, nine | 0.779 | 0.766 |
| output gates 1 to 8 | 0.759 | 0.819 |
| missing-edge detector | 0.337 | 0.338 |
| line_bias | 0.194 | 0.194 |
| bias generator | 0.189 | 0.189 |
| reference receiver | 0.180 | 0.180 |
| charge pump | 0.173 | 0.173 |
| PFD | 0.169 | 0.169 |
| dummy pins on c0 to c8 | 0.157 | 0.157 |
| gate 0 | 0.097 | 0.104 |
| lock guard | 0.083 | 0.083 |
| reference enable | 0.047 | 0.047 |
| divider | 0.043 | 0.043 |
| pulse_limit | 0.036 | 0.036 |
| vctrl monitor | 0.009 | 0.009 |
| total | 9.848 | 9.905 |

Bypass draws 0.057 mW more than locked mode, because each gate's reference NAND then switches. Hold mode was not run. Only locked mode is judged by the row, and bypass is not yet printed by any signoff bench.

## Getting under 10 mW

With the retimed gates, the shared reference retimer, the detector's backstop, pulse_limit and the leading line stage together, the lock bench read 10.332 mW at tt (commit da618c8). A split of that tree, made with an earlier form of the split bench that took the lock bench's run folder, showed where the 0.33 mW could come from without touching the line, the receivers or the output buffers, which set the tap spacing and the output edges:

| Change | Saved at tt (mW), split before and after |
|---|---|
| line_bias diode at a third of a pull-up, its two currents a third, and no filter capacitor | 0.231 |
| the gates' retiming flip-flops and backstop clear clocked by the tap, without a clock buffer | 0.168 over nine gates, less 0.042 more in the tap receivers |
| no output buffer behind gate 0, an 8 fF capacitor in its place | 0.047 |
| the guard clock-buffer copies on c1 to c8 with their second stage as gate capacitance only | 0.057 |
| the backstop comparator at a quarter of its currents | 0.030 |

The lock bench read 9.972 mW with every change but the flip-flop clocking (a tree that was not committed), and 9.848 mW with all of them, still locked, with 4.61 ps of static error and 51 % duty on tap 2 (schematic, commit 4033f3c).

The line_bias diode no longer matches the pull-ups in width, so its ratio moves with the corner. A DC check of line_bias driving one 3/0.35 pull-up into 0.9 V, run by hand against the 1:1 diode, gives the third-size diode's current error at vctrl 0.5 V as +0.6 % at tt, −1.3 % at ss_hot and +2.2 % at ff_cold, and down to −6.9 % at ss_hot at 1.2 V, where the pull-ups carry little current. Half and two-thirds-size diodes were no flatter at ss_hot (−0.7 % and −0.6 % at 0.5 V), and a full-width diode three times as long was 6 to 14 % high. The third-size diode was kept, and the line, model and spacing benches judge the line with it.
