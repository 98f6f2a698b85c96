# Bias generator, vctrl monitor and missing-edge detector

All figures below are from the schematic at the typical corner (tt, 1.8 V, 25 °C), with junction areas and estimated wire loads, measured with `benches/blocks/run NAME` at tt.

## Bias generator

The reference is a beta multiplier with 5 µA in each branch. The nfet pair (one unit against four, W/L = 10/1 each) sits in weak to moderate inversion, so about 52 mV appears across the 44 µm res_high_po source resistor and the current goes roughly as n·(kT/q)·ln 4 / R. The pfet mirror uses L = 2 µm, and each output is two copies of the reference pfet, giving 10 µA. The reference pfet sits at Vsd = 1.19 V and an output into a 0.72 V consumer diode at 1.08 V, so channel-length modulation costs almost nothing.

The start-up circuit is a small latch. At power-up a 50 fF MIM holds y low, so XMS3 pulls x high and XMS1 pulls the pfet gate line down. Once current flows, XMS2 pulls x low and XMS4 pulls y to vdd. In that state every start-up device has either zero Vgs or zero Vds, so it draws nothing. The bench checks that x and y end at the rails.

The threshold ladder is 36 equal 1.0 kΩ res_high_po units carrying 50 µA. Its taps are 9, 11, 16, 21 and 23 units up, so every threshold is an exact fraction of vdd whatever the sheet resistance.

| Figure (benches/blocks/run bias_generator, tt) | Value |
|---|---|
| ibias_cp, ibias_amp, ibias_timer, ibias_monitor into a W/L = 4/1 diode | 10.005 µA each |
| consumer diode voltage | 0.719 V |
| vout_low, vin_low, vmid, vin_high, vout_high | 0.450, 0.550, 0.800, 1.050, 1.150 V |
| supply power, consumer diodes included | 0.180 mW |
| start-up, ramp start to 9 µA, 1 µs vdd ramp | 681 ns (vdd is then 1.23 V), started = 1 |
| vmid preset through the loop filter from 0 V, to 10 mV | 17.6 ns |
| vmid preset through the loop filter from vdd, to 10 mV | 23.1 ns |
| vmid step when the gate closes, from 0 V and from vdd | −539 mV, +559 mV |

The preset load in the bench is the loop filter block itself (0.3 pF MIM behind a transmission gate of nfet 1/0.15 and pfet 2/0.15), with preset driven through 1 kΩ. When the gate closes, charge sharing with the 0.3 pF pulls vmid about 0.55 V toward the old vctrl within a few hundred picoseconds. vmid and vctrl then recover together through the ladder's 8.9 kΩ Thevenin resistance plus the gate, a time constant of about 3 to 4 ns. The preset from vdd misses the 20 ns target by 3 ns. The gate's resistance is a large part of it, because with a gate twice as wide (nfet 2/0.15, pfet 4/0.15) the same bench gave 17.0 and 20.1 ns. The loop filter has since grown to 0.54 pF, and the same bench then gives 29.5 ns from 0 V and 39.6 ns from vdd (`benches/blocks/run bias_generator` at tt, in the CI run recorded in runs/ci.txt). Note that the other ladder taps move during this recovery too, so the monitor outputs should be ignored while preset is high.

### Timer current and the timeout

ibias_timer is 2·ΔVgs/R, with ΔVgs close to n·(kT/q)·ln 4. The detector discharges its timing capacitor with this current from vdd to the comparator's falling trip point, so

    timeout = C·(vdd − Vtrip) / I_timer ≈ R·C·(vdd − Vtrip) / (2·n·(kT/q)·ln 4)

The resistor does not cancel. The timeout follows R·C of the kit's passives directly, because both the current and the capacitor come from them. What the current does cancel is the temperature part, since I_timer rises with absolute temperature. The corners pair hot with high R and C (ss_hot, where R·C is about 1.37 times typical) and cold with low R and C (ff_cold, about 0.72 times). By hand, the PTAT factor is 1.34 at 125 °C and 0.78 at −40 °C, so the timeout would move by about 1.03 and 0.92 before the transistors' share. The crossings that pair cold with high passives (or hot with low) get the full R·C spread plus the PTAT factor, about 1.15·1.15/0.78 ≈ 1.7 in the worst case, which would put a 10.6 ns typical timeout near 18 ns. These are estimates and were not simulated, because only tt has been run. The crossing runs will decide whether the timer needs a part of its current that does not depend on R.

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

This section describes the detector before a returning edge was arbitrated against the timeout. The arbiter that now sits between the timer and the counter, and the figures after it, are in doc/blocks/los_return.md.

The timing node is precharged to vdd by a pfet (W = 8 µm) during a short pulse after every rising edge of clk. The pulse comes from a NAND of clk and clk delayed through three long-channel inverters. A 10 µA nfet mirror of ibias discharges the node and a 56 fF MIM. A Schmitt trigger on the node is the comparator. When the node falls below its lower trip point, expired rises and resets two kit flip-flops (sky130_fd_sc_hd__dfrtp_1) asynchronously, and los, the inverse of the second flip-flop, goes high at once.

The flip-flops' reset is released through an inverter with a weak pull-up, so that release comes well after the edge that recharged the node and outside the flip-flops' removal time (0.30 to 0.70 ns in the kit's typical Liberty). That edge is therefore never counted. The next two rising edges shift a one through the pair, so los falls on the second rising edge after the one that ends the timeout, and it is at least two periods wide whenever it is set.

| Figure (benches/blocks/run missing_edge_detector, tt) | Value |
|---|---|
| timeout_ns, last rising edge to expired | 10.55 ns |
| los_flag_ns, last rising edge to los, worst of stop high and stop low at 400 MHz and stop high at 250 MHz | 10.93 ns |
| flag after stop high 400 MHz, stop low 400 MHz, stop high 250 MHz | 10.93, 10.93, 10.92 ns |
| los width from the first returning edge, 400 MHz, 250 MHz after stop low, 250 MHz after stop high | 2.12, 2.07, 2.07 periods |
| false_flags while clocking at 400 and 250 MHz | 0 |
| lowest timing node voltage while clocking, 400 and 250 MHz | 1.56, 1.34 V |
| power at 400 MHz, bias included | 0.111 mW |

### Returning edge near the timeout

An edge that returns just as the timeout expires was swept at 250 MHz in steps down to 5 ps of the gap after the last edge (a scratch deck, not kept, at tt). For gaps up to 10.485 ns, expired makes a runt below 1.01 V that the release inverter does not pass, and los stays low. From 10.495 ns up, the flip-flops are fully reset and los is 1.96 to 2.04 periods wide from its own rising edge. At 10.49 ns the reset pulse was too short for the flip-flops, and los made a 0.02 period runt to 1.37 V. That is the known hazard, and it is not fixed yet. The cure is to arbitrate the returning edge against the timeout, for example by latching expired in a set-dominant latch that only the counting flip-flops can clear, so that a reset pulse of any width is stretched to a full one.

The design failures met on the way are kept in doc/design_notes.md.
