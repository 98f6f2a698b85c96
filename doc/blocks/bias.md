# Bias generator, vctrl monitor and missing-edge detector

All figures below are from the schematic with junction areas and estimated wire loads, measured with `benches/blocks/run NAME CORNER` at the typical corner (tt, 1.8 V, 25 °C) unless a table names others.

## Bias generator

The reference is a beta multiplier with 5 µA in each branch. The nfet pair (one unit against four, W/L = 10/1 each) sits in weak to moderate inversion, so about 52 mV appears across the 44 µm res_high_po source resistor and the current goes roughly as n·(kT/q)·ln 4 / R. The pfet mirror uses L = 2 µm, and each output is two copies of the reference pfet, giving 10 µA. The reference pfet sits at Vsd = 1.19 V and an output into a 0.72 V consumer diode at 1.08 V, so channel-length modulation costs almost nothing.

The start-up circuit is a small latch. At power-up a 50 fF MIM holds y low, so XMS3 pulls x high and XMS1 pulls the pfet gate line down. Once current flows, XMS2 pulls x low and XMS4 pulls y to vdd. In that state every start-up device has either zero Vgs or zero Vds, so it draws nothing. The bench checks that x and y end at the rails.

The threshold ladder is 36 equal 1.0 kΩ res_high_po units carrying 50 µA. Its taps are 9, 11, 16, 21 and 23 units up, so every threshold is an exact fraction of vdd whatever the sheet resistance. The timer branch takes a sixth tap, 6 units up.

| Figure (benches/blocks/run bias_generator, tt) | Value |
|---|---|
| ibias_cp, ibias_amp, ibias_monitor into a W/L = 4/1 diode | 10.005 µA each |
| ibias_timer into a W/L = 4/1 diode | 9.947 µA |
| consumer diode voltage | 0.719 V |
| vout_low, vin_low, vmid, vin_high, vout_high | 0.450, 0.550, 0.800, 1.050, 1.150 V |
| supply power, consumer diodes included | 0.189 mW |
| start-up, ramp start to 90% of ibias_cp, 1 µs vdd ramp | 679 ns (vdd is then 1.22 V), started = 1 |

### vmid preset

The preset load in the bench is the loop filter block itself, 0.34 pF behind a transmission gate of low-threshold devices (nfet 2/0.15, pfet 2/0.35), with preset driven through 1 kΩ. A bench switch first forces the capacitor to 0 V or to vdd and lets go, then preset is held high for 400 ns, and the settling time runs from preset rising until vctrl comes within 10 mV of vmid. When the gate closes, charge sharing pulls vmid 0.44 to 0.65 V toward the old vctrl within a few hundred picoseconds, and vmid and vctrl then recover together through the ladder's 8.9 kΩ Thevenin resistance and the gate. Note that the other ladder taps move during this recovery too, so the monitor outputs should be ignored while preset is high.

| Figure (`benches/blocks/run bias_generator CORNER`, schematic) | tt | ss_hot | ff_cold | ss_cold | ff_hot_low | tt, passives high | tt, passives low |
|---|---|---|---|---|---|---|---|
| vmid_settle_from_low_ns | 17.0 | 22.8 | 12.8 | 20.8 | 13.8 | 21.4 | 13.2 |
| vmid_settle_from_high_ns | 19.6 | 26.8 | 14.4 | 26.4 | 15.4 | 24.5 | 15.4 |
| vmid step when the gate closes, from 0 V and from vdd (mV) | −619, +553 | −575, +513 | −648, +586 | −606, +537 | −557, +439 | −636, +584 | −597, +516 |
| supply power, consumer diodes included (mW) | 0.189 | 0.163 | 0.230 | 0.146 | 0.216 | 0.166 | 0.223 |

The logic holds preset for PRESET_WAIT clk_div8 cycles (6 by default) before it reads the guard, and the guard's code passes a two-flop synchronizer, so its first sample reflects the line about five cycles after preset rose, 80 ns at 500 MHz and 160 ns at 250 MHz. The slowest preset, 26.8 ns from vdd at ss_hot, takes a third of the shortest of these. With the earlier regular-threshold switches the preset from vdd took 88.5 ns at ss_cold and missed the 80 ns. The power is under 0.2 mW at tt, ss_hot, ss_cold and with high passives, and up to 0.230 mW at ff_cold, where the ladder carries more current through the low-corner resistors.

### Timer current

The timer current goes as vdd over a res_high_po, so that together with a trip point at a fraction of vdd only R·C is left in the timeout. A pfet-input amplifier (2.5 µA tail, half a reference unit) holds the ladder tap six units up, 6/36 of vdd, across XRT (120 kΩ, 518 µm of res_high_po) through the follower XMTF. The current in XRT flows through the pfet diode XMTD, and four copies of it make ibias_timer, 10 µA at tt. The pfet pair suits the 0.3 V input, and the low fraction leaves room for the diode and the follower at ss_cold. The other three outputs still come from the beta multiplier.

    I_timer = 4 · (6/36) · vdd / R_T

| Corner | vdd/R against tt, by hand | ibias_timer (µA) | against tt |
|---|---|---|---|
| tt | 1 | 9.95 | 1 |
| ss_hot | 0.792 | 7.87 | 0.791 |
| ff_cold | 1.255 | 12.50 | 1.257 |
| ss_cold | 0.864 | 8.58 | 0.863 |
| ff_hot_low | 1.041 | 10.35 | 1.040 |
| tt, res and cap high | 0.878 | 8.74 | 0.879 |
| tt, res and cap low | 1.173 | 11.67 | 1.173 |

The figures are from `benches/blocks/run bias_generator CORNER` on the schematic, and the hand column uses the res_high_po values of the 44 µm reference resistor at each corner. The mirror and the amplifier add under 0.2% anywhere. The branch costs 5 µA more than the two reference units it replaces, about 9 µW at tt.

## vctrl monitor

Each comparator is a differential pair loaded by diodes in parallel with a cross-coupled pair slightly stronger than the diodes, which gives internal hysteresis. A second mirror stage turns the two load nodes into a single-ended rail-to-rail signal, then inverters make CMOS outputs. The high comparator uses an nfet pair because its thresholds are at 1.05 and 1.15 V. The low comparator uses a pfet pair because an nfet pair has no headroom at 0.45 V. Each tail carries 2 µA from the monitor's own 10 µA bias diode. Transmission gates select the inner thresholds while inner is high and the outer ones while it is low.

Trip points were measured on 50 mV/µs ramps (0.3 to 1.3 V and back), so about 1.5 mV of each figure is response delay.

| Figure (benches/blocks/run vctrl_monitor, tt) | vin_high | vin_low | vout_high | vout_low |
|---|---|---|---|---|
| trip, vctrl rising (mV) | 1064.1 | 567.5 | 1163.8 | 467.3 |
| trip, vctrl falling (mV) | 1035.9 | 532.5 | 1136.2 | 432.6 |
| hysteresis (mV) | 28.2 | 35.1 | 27.6 | 34.7 |
| centre against threshold (mV) | 0.0 | 0.0 | 0.0 | 0.0 |

vc_high rises 33.7 ns after a step to 50 mV above vout_high, and vc_low 24.6 ns after a step to 50 mV below vout_low. Power is 0.028 mW including the 10 µA bias.

## Missing-edge detector

The timing node is precharged to vdd by an 8 µm pfet during a short pulse after every rising edge of clk that wins the arbiter, and a 1:1 nfet mirror of ibias_timer discharges it together with a 7.7 µm square MIM (about 120 fF). A differential comparator trips when the node falls below vtrip, which the core takes from vout_high, 23/36 of vdd. The timeout is then

    timeout = C · (13/36) · vdd / I_timer = (13/24) · R_T · C

so vdd and the transistor thresholds cancel and R·C of the kit's passives is left. Beside it there are the width of the precharge pulse, the comparator's delay and about 10 fF of device and wire capacitance on the timing node, together about 2 ns of the 11 ns at tt. The arbiter, the two-edge counter and los are described in doc/blocks/los_return.md.

The comparator is an nfet pair (2/0.5) with a 10 µA tail from the same mirror, minimum-length pfet diode loads and an output stage that compares four times the timer side against four times the vtrip side through an nfet mirror, so it draws no current once it has switched. A 1 µA bleed keeps each diode on, so a load node never slews back from vdd before the comparator can turn. Hysteresis is a further 1 µA drawn from whichever side holds the present state, about 15 mV at the input. The precharge also pulls the comparator output high, so that expired falls while the edge that recharged the timer still holds the arbiter. Three inverters make expired.

| Port | Direction | Meaning |
|---|---|---|
| clk | in | refc |
| ibias | in | timer current, sourced by the bias generator into an nfet diode |
| vtrip | in | trip point, a ladder fraction of vdd (vout_high in the core), gate load only |
| los | out | loss of reference |
| vdd, vss | supply | |

vtrip is new against the plan's port list (clk ibias los vdd vss). The trip point has to be a fraction of vdd for vdd to cancel, and the bias generator's ladder already makes exact fractions, so the port takes one of them rather than a second divider inside the detector. The other ports keep their order.

The detector bench (`benches/blocks/run missing_edge_detector CORNER`) drives clk from a 50 Ω source through two kit inverters and takes ibias and vtrip from a bias generator on its own supply, so power_mw is the detector's alone. It stops the clock high and low at 400 MHz and high at 250 MHz, and restarts it after each stop.

timeout_ns runs from the last rising clk edge to expired, los_flag_ns to los and is the longest of the three stops, los_width_periods is the shortest los after a return, and timer_low_400_v is the lowest point of the timing node while clk runs at 400 MHz, which must stay above vtrip. The ss_cold, ff_hot_low and passive runs are the crossings, kept with their commands in runs/gates_crossings.txt.

| Figure (`benches/blocks/run missing_edge_detector CORNER`, schematic) | tt | ss_hot | ff_cold | ss_cold | ff_hot_low | tt, passives high | tt, passives low |
|---|---|---|---|---|---|---|---|
| timeout_ns | 11.16 | 15.27 | 8.13 | 14.15 | 9.36 | 13.73 | 8.87 |
| los_flag_ns | 11.33 | 15.50 | 8.27 | 14.38 | 9.53 | 13.90 | 9.05 |
| los_width_periods | 2.13 | 2.17 | 2.10 | 2.18 | 2.12 | 2.13 | 2.13 |
| false_flags | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| timer_low_400_v (vtrip is 23/36 of vdd) | 1.689 | 1.647 | 1.705 | 1.625 | 1.584 | 1.714 | 1.646 |
| power_mw | 0.308 | 0.274 | 0.362 | 0.254 | 0.323 | 0.301 | 0.317 |

The table is for the detector with its edge request held in a latch (doc/blocks/los_return.md, section Held edge request). Against the detector before the latch, the timeout is 0.06 to 0.13 ns longer and the power 0.08 to 0.10 mW higher at every corner and crossing.

The flag stays inside the 7 to 17 ns design window at every corner and crossing. Its spread, 8.27 to 15.50 ns, is the spread of R·C in the kit's passives (about ×0.72 to ×1.37) with the timeout's fixed part of about 2 ns, and the flag runs 0.14 to 0.23 ns behind expired. On the gates bench, with the reference receiver and the real loads on refc and los, the flag reads 11.7 to 11.8 ns at tt and 8.4 to 8.7 ns at ff_cold in the CI run recorded in runs/ci.txt (see Lock guard, output gate, output buffer and divide-by-eight, section Gates bench).

The design failures met on the way are kept in doc/design_notes.md.
