# Regenerative retiming flip-flop

The regenerative flip-flop is the element that orders an asynchronous event against a clock. In the plan the output gate retimes each enable with two of them in series on the falling edges of its own input, and the missing-edge detector builds its mutual exclusion from the same element (Bietap architecture, section Loss of reference and modes). The flip-flop and its bench are in the project, but the output gate and the detector in circuits/ still use the kit flip-flop and the former arbiter: the gate built on this flip-flop put the core at 10.77 mW at tt, over the power row (see Power below and the open item glitch_free_gates in signoff/pending). The kit's sky130_fd_sc_hd__dfrtn_1 resolves with a time constant of about 0.48 ns at ss, 1.71 V, −40 °C (Bietap design review, finding 26), far too slow for an MTBF of 1000 years at 500 MHz, so we built our own.

All figures on this page are from the schematic with junction areas and estimated wire loads, and were printed by the retime bench unless a line says otherwise.

## Circuit

It is a master-slave flip-flop that takes d on the falling edge of clk. Each latch is a cross-coupled pair of 2 µm lvt nfets and 2 µm lvt pfets (at their 0.35 µm minimum length). The two pfets share one 2 µm head switch, and the nfets go straight to vss. While a latch is open its head is off and transmission gates write both sides. The side that goes low is then pulled down against nothing, and the side that goes high follows as soon as the nfet under it turns off, so the write is never a fight against the pair. When the latch closes, the head turns on and the whole pair regenerates whatever difference it was left with. The head carries only the common mode, so it leaves the pair's differential gm whole.

The master is open while clk is high and the slave while clk is low. One minimum inverter on the clk pin makes clk_b and a second inverter makes clk_t, and these two nets drive every write gate and both heads directly. Only clk_b, clk_t and the gates they drive switch in every period, which is what sets the power (see Power below). Note that there is no non-overlap between the latches. At the rising edge the master opens one inverter delay before the slave's pfet write gate closes, and new data would have to cross the master, its buffer and that gate in this time. The block testbench moves d 0.15 period ahead of a rising edge to check that q still waits for the falling edge.

Each master side has its own driver from d. ma is written by a NAND with reset_b and an inverter, mb by a second NAND. An earlier draft drove one side through the other side's driver, and there the first driver stalled against the pair's nfet and the second never switched. The d pin therefore carries two NAND inputs.

reset_b is asynchronous and active low. Under clear both NANDs read 0, and one nfet on each latch pulls its true side low while the pair flips the other side. Clear therefore works in either clock phase, and q stays low after reset_b rises until a falling edge takes a 1.

| Pin | Direction | Load at tt | Notes |
|---|---|---|---|
| d | in | 2.81 fF | sampled on the falling clk edge |
| clk | in | 1.58 fF | the kit dfrtn_1 lists 1.79 fF for its clock pin |
| reset_b | in | 3.61 fF | asynchronous clear, active low |
| q | out | | drives a next d pin and a NAND input |
| vdd, vss | supply | | |

The pin loads come from the block testbench below.

## Block testbench

`benches/blocks/run regenerative_flop CORNER` clocks the flip-flop at the reference rate (fref_mhz, 400 MHz by default) from a 50 Ω source with 50 ps edges through two kit inverters, with d and reset_b from 1 kΩ sources with 100 ps edges. The flip-flop has its own supply, and q drives a second flip-flop's d pin and 2 fF of wire, as in the output gate. d rises in the middle of a high clock phase and falls 0.15 period ahead of a rising edge, once each in sixteen periods. A kit sky130_fd_sc_hd__dfrtn_1 on the same data and its own supply is there for comparison.

| Figure | Meaning |
|---|---|
| power_uw | supply power over the sixteen periods with one rise and one fall of d |
| clock_power_uw | supply power over seven periods with d steady |
| kit_power_uw | the dfrtn_1 over the same sixteen periods |
| clk_input_ff, d_input_ff, reset_input_ff | charge drawn through the pin over one rising edge, over vdd |
| clock_to_q_rise_ps, clock_to_q_fall_ps | falling clk to q at vdd/2, after the d rise and after the d fall |
| q_set_pct, q_clear_pct | q a period after each capture, as a share of vdd |
| q_edges | q crossings of vdd/2 in the sixteen periods, which must be 2 |

A 0 that raced through both latches at the rising edge would make clock_to_q_fall_ps negative.

## Retime bench

benches/retime/run runs two decks, under signoff or at any corner or crossing of benches/corner with `CORNER=NAME benches/retime/run`. The flip-flop is clocked at 500 MHz from a 50 Ω source with 50 ps edges through two kit inverters, as a tap receiver output would drive it. d and reset_b come from 1 kΩ sources with 100 ps edges, as logic outputs. q drives a second flip-flop's d pin on the same clock, which is how the output gate uses it. The first 0.3 ns are held in clear, so every run starts with q low, and the first falling edge is the one timed.

The retime deck makes every run in one ngspice session and moves the data edge with `alter` of its source's delay:

1. One run with the data 500 ps ahead of the clock gives the nominal clock-to-output delay (clk at vdd/2 falling to q at vdd/2 rising).
2. Nineteen runs bisect the data source's delay from 400 ps before to 100 ps after the clock source's edge, which leaves the balance point known to under 1 fs.
3. Eight runs place the data 10 ps, 3.16 ps, 1 ps and so on down to 3.16 fs ahead of the balance point and record the clock-to-output delay and the data-to-clock time at the pins.

A metastable node needs small steps, so every run is limited to 2 ps. At tt, reltol 1e-5 gave the same time constant within 1% at twice the CPU on the earlier version of the flip-flop (see Sizing), so the deck uses reltol 1e-4. That comparison has not been repeated on the present circuit. At this setting the points 10 fs and 3.16 fs from the balance point no longer keep to the half-decade step of the others. They gain too little or too much, or nothing at all (tt at −40 °C), which is the numerical floor of the run.

The clear deck holds reset_b low for 1.2 ns twice, once from the middle of a high clk phase and once from the middle of a low phase, with d high throughout. It checks that q is high before each clear, low at its end and 0.4 ns after its release, and high again after the next falling edge, and it times reset_b to q in both phases. The bench fails if q is over 10% of vdd after a clear or under 90% where a 1 was taken.

## Time constant, aperture and MTBF

The clock-to-output delay grows as τ·ln(1/Δt) close to the balance point, where Δt is the data edge's distance from it. The bench fits a straight line of delay against ln(Δt), and its slope is τ. Points within 2 ps of the deepest delay sit on the numerical floor and are left out, and so are points less than 2τ above the nominal delay, which are still bending into the logarithm. The fit needs at least four points over at least two decades, and no point may lie more than τ/4 off the line. Otherwise the bench fails.

The aperture T_w is twice the Δt at which the fitted line meets the nominal delay (the fit's intercept), because the data can miss the balance point on either side. Only the early side is timed, since q does not move on the late side, and the pairs are symmetric. Note that the aperture comes out in nanoseconds. The delay bends into the nominal over tens of picoseconds, so the extrapolated line reaches the nominal far out. This is the value that belongs with a resolution time counted from the nominal delay, because the product e^(−t_r/τ)·T_w depends only on where the line lies near the balance point. Taking instead the Δt at which the measured delay exceeds the nominal by τ would put T_w orders of magnitude lower and overstate the MTBF by as much.

The output gate's first stage has one period to resolve, less the second stage's setup time and its own nominal clock-to-output delay:

t_r = T − t_su − t_cq, with T = 2 ns at 500 MHz

t_cq is the nominal delay of step 1. t_su is the data-to-clock time at the pins at the deepest point of step 3, which is the balance point of the same flip-flop in the same run. The MTBF then follows at f_clk = 500 MHz, the fastest rate, and one asynchronous event a second:

MTBF = e^(t_r/τ) / (T_w · f_clk · f_event)

At ss_cold, for example, t_r = 2000 − 163.1 − 466.9 = 1370.0 ps, which is 42.05 time constants of 32.58 ps, and with T_w = 13.84 ns the MTBF is 2.6e17 s, or 8.4e9 years.

Two simplifications are worth knowing. The setup time is read with the bench's 100 ps data edge, while the second stage sees the first stage's q edge, which is slower while the first stage is still resolving. And the time constant is fitted over delays up to about 1 ns, so it includes the slave's share after the rising clk edge.


## Results

The corners were run with `signoff sim signoff/bietap.toml retime --corner CORNER` at commit 879a8ce. At one corner signoff sim also runs the cold row's temp = −40 at that corner, so `--corner ss_hot` gives ss, 1.71 V, −40 °C with passives high, which is the ss_cold crossing and the row retime_mtbf_cold. The crossings were run outside signoff by benches/retime/crossings at the same commit, which writes runs/retime_crossings.txt.

| Corner | τ (ps) | T_w (ps) | t_cq (ps) | t_su (ps) | t_r (ps) | MTBF (years) | reset_b to q (ps) | CPU (s) |
|---|---|---|---|---|---|---|---|---|
| tt | 22.73 | 30630 | 330.0 | 174.9 | 1495.0 | 7.7e19 | 466.3 | 30.0 |
| ss_hot | 33.03 | 2758 | 519.6 | 295.2 | 1185.1 | 8.8e7 | 622.6 | 29.1 |
| ff_cold | 17.45 | 29810 | 242.9 | 110.6 | 1646.5 | 2.0e32 | 348.7 | 29.6 |
| ss_hot at −40 °C (retime_mtbf_cold) | 32.58 | 13840 | 466.9 | 163.1 | 1370.0 | 8.4e9 | 665.7 | 29.1 |
| ss_cold | 32.58 | 13840 | 466.9 | 163.1 | 1370.0 | 8.4e9 | 665.7 | 27.2 |
| ff_hot_low | 25.79 | 7434 | 298.2 | 200.8 | 1501.0 | 1.6e17 | 434.9 | 29.1 |
| tt_passive_high | 22.73 | 30630 | 330.0 | 174.9 | 1495.0 | 7.7e19 | 466.3 | 30.0 |
| tt_passive_low | 22.73 | 30630 | 330.0 | 174.9 | 1495.0 | 7.7e19 | 466.3 | 29.2 |

The CPU column is ngspice's time for both decks, read from the run folder's cpu.txt for the corners and from the bench's own line for the crossings. The flip-flop holds no kit resistor or capacitor, so the passive crossings repeat tt exactly. The same commands gave tt at −40 °C (τ 22.19 ps, 3.1e21 years) and ff_cold at −40 °C, which repeats ff_cold. The worst MTBF is at ss_hot, where the setup time is largest, and it is still about five orders over the 1000 years that the rows ask.

q leaves the clear slowly, 0.35 to 0.67 ns after reset_b, because the clear pulls one side of each latch against its pair and reaches q through the slave. That is fine for start-up and for a backstop clear of a stopped input, which are not timed against the clock.

## Power

Every flip-flop in the output gates is clocked at the reference rate in every mode, while its d moves only when a mode changes, so the clock power is the figure that counts. It is set by clk_b, clk_t and the gates on them (two heads, eight write-gate devices and the clk_t inverter), each charged once a period.

| Figure (`benches/blocks/run regenerative_flop CORNER` at 879a8ce, 400 MHz) | tt | ss_hot | ff_cold |
|---|---|---|---|
| power_uw (d moving every eight periods) | 37.1 | 35.1 | 40.2 |
| clock_power_uw (d steady) | 25.1 | 24.0 | 27.0 |
| kit_power_uw (dfrtn_1, for comparison) | 8.3 | 7.3 | 9.2 |
| clk_input_ff | 1.58 | 1.65 | 1.61 |
| d_input_ff | 2.81 | 2.67 | 2.86 |
| reset_input_ff | 3.61 | 3.59 | 3.67 |
| clock_to_q_rise_ps | 323.8 | 442.1 | 248.2 |
| clock_to_q_fall_ps | 523.8 | 708.7 | 394.9 |
| q_edges | 2 | 2 | 2 |

A run takes 4.4 to 4.5 CPU seconds. q falls 150 to 270 ps later than it rises because the slave's head is off while it is written, so the high side of sb is pulled up through its write gate alone. The output gates now carry two of these flip-flops each on the tap, and reference_enable two on refc for all nine gates (doc/blocks/outputs.md). With the tap path clocked straight from the tap, a gate takes 0.080 mW at tt in locked mode on its block bench. The retime bench clocks the flip-flop through two kit inverters, while in the core the gates' flip-flops take their tap receiver's output and reference_enable's take refc, so the aperture and MTBF with those edges are not measured (signoff/pending, retime_clock_edges).

## Sizing

The first version had 1 µm pairs with regular pfets, 4 µm heads driven straight from the NOR outputs and minimum write gates. In scratch runs of the same deck at ss_cold it resolved with τ of about 93 ps (read from the slope between points, not fitted) and a nominal delay of 596 ps, far short of 1000 years. We put this down to the regular pfet, which has little overdrive at the balance point at −40 °C, and to the narrow head and tail, which took more of the pair's overdrive. Wider heads and tails brought τ to about 75 ps, 2 µm pairs to about 61 ps, and lvt pfets at 0.35 µm to 30 ps.

That version switched both the head (6 µm) and the tail (4 µm) of each pair, and made its write enables from cross-coupled NORs with their own inverters for the heads and tails, so fifteen nets switched every period. It took 141 µW at tt on the block testbench (129 µW with d steady), which over the 36 flip-flops of the nine output gates was more than the power budget could carry. Shrinking it in a scratch run (1 µm pairs, 2.5 µm heads, 1.5 µm tails and minimum clock inverters) gave 83 µW and τ of 39.8 ps at ss_cold, because the 2 fF of wire on each of the fifteen clocked nets alone costs up to 39 µW at 400 MHz. We therefore cut the clocked nets to clk_b and clk_t.

Without any head or tail, the write has to beat a pair that is fully on. That cost 29 µW, but the setup time at ss_hot went past the retime bench's 400 ps search window with 1.5 µm pairs, and narrower pfets (0.5 and 0.75 µm) raised τ at ss_hot to 55 and 44 ps. A head on the pfets alone keeps the write free of a fight, and costs two gates on the clock nets.

With 1.5 µm pairs and heads, τ came out near 39 ps at ss_hot and ss_cold, but the bench's fit failed at one corner or another depending on small changes to the clk_t inverter or the write path. The delays there do not lie on a clean logarithm. They grow faster than τ·ln(1/Δt) far from the balance point and slower at the deepest points, and the deepest points of ss_cold run close to the rising clk edge 1 ns after the timed edge. With 2 µm pairs and heads and a 0.64/1.26 µm clk_t inverter, every corner and crossing fits within the bench's τ/4, and τ is 33 ps at ss_hot and ss_cold.
