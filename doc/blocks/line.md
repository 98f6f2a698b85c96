# Delay line, reference receiver and tap receivers

## Design

The line is ten identical pseudo-differential stages. Each side of a stage is a pseudo-NMOS inverter: a 0.74/0.15 nfet pull-down, a fixed 1/0.3 pfet with its gate at vss, and a 2/0.15 pfet on vctrl in parallel with it. The stage is the subcircuit delay_line_stage in the same file, placed ten times. A cross-coupled nfet pair (0.42/0.15, about half the pull-down) sits between the two outputs, as in "Delay-Locked Loop Offering a 112 GHz Phase Density for a Time-Interleaved Analog-to-Digital Converter", chapter 3 section 3.1.5 and chapter 4 sections 4.2, 4.2.1 and 4.3. With pseudo-NMOS inverters a cross-coupled inverter pair would share the pull-ups already on those nodes, so only its nfets are drawn. Each side feeds the opposite side of the next stage, so yp follows ap and the stage does not invert. A higher vctrl weakens the tuning pfet and lengthens the line.

Every tap node carries the next stage, one tap receiver, 10 fF of wire and two MIM capacitors (7.6 fF and 15.2 fF) that an nfet switches to vss on band0 and band1. Stage 9 loads tap 8. Its own outputs are not ports, so the line gives them dummy gates with the input area of one tap receiver. From the band-to-band delay ratios at vctrl 0.55 V (1.25 for band 1 and 1.82 for band 3 against band 0) the effective tap-node capacitance is about 28 to 30 fF in band 0, 10 fF of it wire, and about 51 to 53 fF in band 3. This is an estimate from delay ratios, not a direct measurement.

The reference receiver squares the 50 ohm reference in one inverter, buffers it to refc, and splits it into ip and in through a three-inverter path and a pass-gate-plus-two-inverter path. A weak cross-coupled inverter pair ties the two paths together before the output inverters.

The tap receiver has two self-biased complementary amplifiers with swapped inputs. Each output edge is then made by one amplifier rising and the other falling, and a weak cross-coupled pair averages the two, so duty does not depend on the rise and fall asymmetry of either amplifier or on the pseudo-NMOS swing. The second path drives a dummy inverter so both internal nodes are loaded alike.

| Block | Ports |
|---|---|
| reference_receiver | ref refc ip in vdd vss |
| delay_line | ip in t0p t0n ... t8p t8n vctrl band0 band1 vdd vss |
| tap_receiver | inp inn out vdd vss |

## Results at tt

All figures are from the schematic with estimated wire loads, tt, 1.8 V, 25 C. The line bench drives the line from the reference receiver and a 50 ohm source, with a tap receiver on every tap and each receiver loaded by a dfrtp_1 clock, a dfrtp_1 data pin, a dfrtn_1 clock and a nand2_1 input. Each tuning point is run at 400 MHz and then again at its own rate 1/D.

Measured with `benches/blocks/run delay_line` at tt (about 5 minutes):

| Band | D at 0.55 V (ps) | D at 0.80 V (ps) | D at 1.05 V (ps) | Range (MHz) |
|---|---|---|---|---|
| 0 | 1266 | 1919 | 2738 | 365 to 790 |
| 1 | 1585 | 2405 | 3431 | 291 to 631 |
| 2 | 1981 | 3009 | 4289 | 233 to 505 |
| 3 | 2304 | 3501 | 4989 | 200 to 434 |

| Figure | Value |
|---|---|
| Coverage on the inner vctrl range | 200 to 790 MHz |
| Smallest band overlap | 78% (bands 0 and 1) |
| 400 MHz lock point | band 1, vctrl 0.823 V |
| Kdl at the lock point (vctrl 0.798 to 0.848 V) | 4237 ps/V |
| Line duty distortion, tap 8 against tap 0 | 8.5 ps |
| Tap 8 receiver duty distortion and delay | -8.0 ps, 457 ps |
| Line power at lock | 2.94 mW |
| Nine tap receivers at lock | 0.71 mW (0.079 mW each) |

Measured with `benches/blocks/run tap_receiver` at tt (tap 4 of the line in band 1 at vctrl 0.823 V, every other tap with its own receiver): delay 453 ps (457 rising, 449 falling), duty distortion -7.6 ps, power 0.078 mW.

Measured with `benches/blocks/run reference_receiver` at tt (400 MHz, the line as load, refc loaded by 10 fF and two kit inverters): ip to in skew 1.9 ps, duty distortion 9.8 ps on ip, 8.0 ps on in and 3.5 ps on refc, delay 198 ps to ip and 105 ps to refc, power 0.10 mW.

## Open points

The fast end of band 0 is 790 MHz. At ss_hot, 1.4 to 1.6 times slower, that leaves about 490 to 560 MHz, so the 500 MHz coverage limit is not certain there before extraction. The overlap of 78% is far more than the 20% target, so part of the tuning range can later be traded for a lower Kdl. The line is at 2.94 mW of its 3.0 mW budget, and ten receivers come to about 0.79 mW of their 0.8 mW. The reference receiver's ip duty distortion of 9.8 ps is just inside its 10 ps budget.

Nothing has been run at ss_hot or ff_cold, and no mismatch run has been made.

The tuning pfet sits directly on vctrl. Over the 0.55 to 1.05 V window it moves from strong inversion towards subthreshold, so Kdl rises towards low vctrl and the line's gain changes with the corner. Supply noise reaches its gate-source voltage directly. A vctrl-to-gate converter like the one in "Delay-Locked Loop Offering a 112 GHz Phase Density for a Time-Interleaved Analog-to-Digital Converter", chapter 4 section 4.2.1, would linearise this and should be weighed in the next pass.

The design failures met on the way are kept in doc/design_notes.md.
