# Regenerative retiming flip-flop

The regenerative flip-flop is the element that orders an asynchronous event against a clock. The output gate retimes each enable with two of them in series on the falling edges of its own input, and the missing-edge detector builds its mutual exclusion from the same element (Bietap architecture, section Loss of reference and modes). The kit's sky130_fd_sc_hd__dfrtn_1 resolves with a time constant of about 0.48 ns at ss, 1.71 V, −40 °C (Bietap design review, finding 26), far too slow for an MTBF of 1000 years at 500 MHz, so we built our own.

All figures on this page are from the schematic with junction areas and estimated wire loads, and were printed by the retime bench unless a line says otherwise.

## Circuit

It is a master-slave flip-flop that takes d on the falling edge of clk. Each latch is a cross-coupled pair (2 µm lvt nfets and 2 µm lvt pfets at their 0.35 µm minimum length) with a wide head switch and a wide tail switch shared by both sides. While a latch is open its pair is switched off and transmission gates write the data into both sides, so the write is never a fight against the pair. When the latch closes, the pair turns on and regenerates whatever difference it was left with. The head and tail carry only the common mode, so they leave the pair's differential gm whole, and because they are wide (6 µm and 4 µm) they take little of its overdrive near the balance point.

The master is open while clk is high and the slave while clk is low. The two write enables, wm and ws, come from cross-coupled NORs behind one inverter on the clk pin, so each latch closes before the other opens at both edges. The slave pair is switched by its own two inverters from that first inverter. It is off before ws opens the slave, which keeps the slave write short, and it is on again while the slave holds, so a decision still open at the rising clk edge goes on resolving in the slave with about the same time constant.

reset_b is asynchronous and active low. Under clear the data input (a NAND with reset_b) reads 0, and one nfet on each latch pulls its true side low while the pair flips the other side. Clear therefore works in either clock phase, and q stays low after reset_b rises until a falling edge takes a 1.

| Pin | Direction | Load at tt | Notes |
|---|---|---|---|
| d | in | 1.71 fF | sampled on the falling clk edge |
| clk | in | 1.61 fF | the kit dfrtn_1 lists 1.79 fF for its clock pin |
| reset_b | in | 2.63 fF | asynchronous clear, active low |
| q | out | | drives a next d pin and a NAND input |
| vdd, vss | supply | | |

The pin loads were measured at tt with a scratch deck that integrates the charge a 0 to 1.8 V step draws, which is not part of the bench.

## Testbench

benches/retime/run runs two decks, under signoff or at any corner or crossing of benches/corner with `CORNER=NAME benches/retime/run`. The flip-flop is clocked at 500 MHz from a 50 Ω source with 50 ps edges through two kit inverters, as a tap receiver output would drive it. d and reset_b come from 1 kΩ sources with 100 ps edges, as logic outputs. q drives a second flip-flop's d pin on the same clock, which is how the output gate uses it. The first 0.3 ns are held in clear, so every run starts with q low, and the first falling edge is the one timed.

The retime deck makes every run in one ngspice session and moves the data edge with `alter` of its source's delay:

1. One run with the data 500 ps ahead of the clock gives the nominal clock-to-output delay (clk at vdd/2 falling to q at vdd/2 rising).
2. Nineteen runs bisect the data source's delay from 400 ps before to 100 ps after the clock source's edge, which leaves the balance point known to under 1 fs.
3. Eight runs place the data 10 ps, 3.16 ps, 1 ps and so on down to 3.16 fs ahead of the balance point and record the clock-to-output delay and the data-to-clock time at the pins.

A metastable node needs small steps, so every run is limited to 2 ps. At tt, reltol 1e-5 gave the same time constant within 1% at twice the CPU, so the deck uses reltol 1e-4. At that setting the delay stops growing about 10 fs from the balance point at ss_hot and ss_cold, which is the numerical floor of the run, while the deepest points at tt and ff_cold still grow.

The clear deck holds reset_b low for 1.2 ns twice, once from the middle of a high clk phase and once from the middle of a low phase, with d high throughout. It checks that q is high before each clear, low at its end and 0.4 ns after its release, and high again after the next falling edge, and it times reset_b to q in both phases. The bench fails if q is over 10% of vdd after a clear or under 90% where a 1 was taken.

## Time constant, aperture and MTBF

The clock-to-output delay grows as τ·ln(1/Δt) close to the balance point, where Δt is the data edge's distance from it. The bench fits a straight line of delay against ln(Δt), and its slope is τ. Points within 2 ps of the deepest delay sit on the numerical floor and are left out, and so are points less than 2τ above the nominal delay, which are still bending into the logarithm. The fit needs at least four points over at least two decades, and no point may lie more than τ/4 off the line. Otherwise the bench fails.

The aperture T_w is twice the Δt at which the fitted line meets the nominal delay (the fit's intercept), because the data can miss the balance point on either side. Only the early side is timed, since q does not move on the late side, and the pairs are symmetric. Note that the aperture comes out in nanoseconds. The delay bends into the nominal over tens of picoseconds, so the extrapolated line reaches the nominal far out. This is the value that belongs with a resolution time counted from the nominal delay, because the product e^(−t_r/τ)·T_w depends only on where the line lies near the balance point. Taking instead the Δt at which the measured delay exceeds the nominal by τ would put T_w about a thousand times lower at ss_cold and overstate the MTBF by as much.

The output gate's first stage has one period to resolve, less the second stage's setup time and its own nominal clock-to-output delay:

t_r = T − t_su − t_cq, with T = 2 ns at 500 MHz

t_cq is the nominal delay of step 1. t_su is the data-to-clock time at the pins at the deepest point of step 3, which is the balance point of the same flip-flop in the same run. The MTBF then follows at f_clk = 500 MHz, the fastest rate, and one asynchronous event a second:

MTBF = e^(t_r/τ) / (T_w · f_clk · f_event)

At ss_cold, for example, t_r = 2000 − 211.0 − 548.3 = 1240.8 ps, which is 40.7 time constants of 30.47 ps, and with T_w = 9.44 ns the MTBF is 1.0e17 s, or 3.3e9 years.

Two simplifications are worth knowing. The setup time is read with the bench's 100 ps data edge, while the second stage sees the first stage's q edge, which is slower while the first stage is still resolving. And the time constant is fitted over delays up to about 1 ns, so it includes the slave's share after the rising clk edge.

## Results

The corners were run with `signoff sim signoff/bietap.toml retime --corner CORNER` at commit a2a9109. At one corner signoff sim also runs the cold row's temp = −40 at that corner, so `--corner ss_hot` gives ss, 1.71 V, −40 °C with passives high, which is the ss_cold crossing and the row retime_mtbf_cold. The crossings were run outside signoff by benches/retime/crossings at the same commit, which writes runs/retime_crossings.txt.

| Corner | τ (ps) | T_w (ps) | t_cq (ps) | t_su (ps) | t_r (ps) | MTBF (years) | reset_b to q (ps) | CPU (s) |
|---|---|---|---|---|---|---|---|---|
| tt | 20.98 | 8414 | 405.8 | 190.0 | 1404.1 | 8.6e20 | 457.3 | 57.0 |
| ss_hot | 31.59 | 1569 | 555.1 | 311.9 | 1133.0 | 1.5e8 | 609.7 | 50.8 |
| ff_cold | 14.93 | 17250 | 311.0 | 120.6 | 1568.4 | 1.6e37 | 350.7 | 60.3 |
| ss_hot at −40 °C (retime_mtbf_cold) | 30.47 | 9439 | 548.3 | 211.0 | 1240.8 | 3.3e9 | 612.1 | 50.6 |
| ss_cold | 30.47 | 9439 | 548.3 | 211.0 | 1240.8 | 3.3e9 | 612.1 | 53.1 |
| ff_hot_low | 22.69 | 1370 | 378.9 | 193.4 | 1427.7 | 9.9e19 | 437.6 | 58.3 |
| tt_passive_high | 20.98 | 8414 | 405.8 | 190.0 | 1404.1 | 8.6e20 | 457.3 | 57.5 |
| tt_passive_low | 20.98 | 8414 | 405.8 | 190.0 | 1404.1 | 8.6e20 | 457.3 | 62.0 |

The CPU column is ngspice's time for both decks, read from the run folder's cpu.txt for the corners and from the bench's own line for the crossings. The flip-flop holds no kit resistor or capacitor, so the passive crossings repeat tt exactly. The worst MTBF is at ss_hot, where the setup time is largest, and it is still five orders over the 1000 years that the rows ask.

q leaves the clear slowly, 0.44 to 0.61 ns after reset_b, because the clear pulls one side of each latch against its pair and reaches q through the slave. That is fine for start-up and for a backstop clear of a stopped input, which are not timed against the clock.

## Sizing

The first version had 1 µm pairs with regular pfets, 4 µm heads driven straight from the NOR outputs and minimum write gates. In scratch runs of the same deck at ss_cold it resolved with τ of about 93 ps (read from the slope between points, not fitted) and a nominal delay of 596 ps, far short of 1000 years. We put this down to the regular pfet, which has little overdrive at the balance point at −40 °C, and to the narrow head and tail, which took more of the pair's overdrive. Wider heads and tails brought τ to about 75 ps, 2 µm pairs to about 61 ps, and lvt pfets at 0.35 µm to 30 ps. With the larger slave pair switched from ws, the slave write waited until the pair's head turned off about 200 ps after ws rose, which is why the slave pair now has its own clock inverters.
