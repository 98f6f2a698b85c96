# PFD, charge pump and loop filter

## Design

The PFD uses two kit flip-flops with D tied high. The one clocked by fb (c8) makes UP and the one clocked by ref (c0) makes DN. A kit NAND of the two outputs feeds a kit AND2 whose output is the flip-flops' RESET_B, so the reset delay is the two stages inside the AND2 and no extra buffer is needed. The AND2's second input is the retimed enable. en clears two kit falling-edge flip-flops on retime (c5) at once, and its rise passes both of them before it releases the reset, so the PFD starts on the second falling edge of c5 after en rises.

Each flip-flop output is split into a true and a complement signal with matched timing. The true side goes through two inverters, and the complement side through a pass gate that stands in for the first inverter and then one inverter. The first inverter's PMOS and the pass gate's PMOS set the skew, which is within 3 ps on both edges.

The charge pump is a current-steering design. A 20 uA PMOS source and a 20 uA NMOS sink run all the time and are steered either into vctrl or into a dump node. A replica amplifier in follower connection holds the dump node at vctrl, so steering does not share charge with vctrl. Both mirrors are long-channel units (L = 2 um) with low-voltage cascodes. The cascode bias comes from a res_high_po resistor in series with each reference diode, so the input branches need no extra current. The NMOS reference takes ibias (10 uA) directly, and one NMOS unit feeds the PMOS reference, so UP and DN come from the same current.

The switch drives are built so that the switch that turns on always takes the current before the other turns off. For the PMOS switches, two equal NORs drive inverters that fall fast and rise slowly, and for the NMOS switches, two equal NANDs drive inverters that rise fast and fall slowly. freeze forces both gates of each pair off and opens a separate PMOS and NMOS path into the dump node, so the currents keep flowing and vctrl sees no step when the freeze is released.

The PMOS threshold in this kit is about 1.0 V, so neither a PMOS nor an NMOS input pair alone follows vctrl over 0.45 to 1.15 V. The amplifier therefore has an NMOS-input half and a PMOS-input half, each a five-transistor stage with its own 10 uA tail, whose outputs are summed at the dump node. A 0.2 pF MIM capacitor holds the dump node while single-sided pulses steer current through it.

The loop filter is one 0.3 pF MIM capacitor from vctrl to vss. With a first estimate of Kdl = 1.6 ns/V and Icp = 20 uA, f_bw = Kdl·Icp·fref/(2π·C) gives about 6.8 MHz at 400 MHz. The delay line bench then measured Kdl = 4.24 ns/V at the 400 MHz lock point, so the capacitor is now 0.54 pF for 10 MHz (doc/design_notes.md). The pump and PFD figures below were taken with the first 0.3 pF filter. A transmission gate connects vctrl to vmid while preset is high, and the block makes its own inverted gate drive.

| Block | Ports |
|---|---|
| pfd | ref fb retime en up upb dn dnb vdd vss |
| charge_pump | up upb dn dnb freeze ibias vctrl vdd vss |
| loop_filter | vctrl vmid preset vdd vss |

## Measured figures

All figures are from the schematic at tt (1.8 V, 25 C, 400 MHz). They were measured with `benches/blocks/run pfd`, `benches/blocks/run charge_pump` and `benches/blocks/run loop_filter`.

### Pump currents (charge_pump bench, vctrl held by a source)

| vctrl (V) | I_up (uA) | I_dn (uA) | Mismatch (%) |
|---|---|---|---|
| 0.45 | 19.956 | 19.970 | -0.07 |
| 0.55 | 19.956 | 19.983 | -0.14 |
| 0.80 | 19.955 | 20.003 | -0.24 |
| 1.05 | 19.954 | 20.008 | -0.27 |
| 1.15 | 19.952 | 20.009 | -0.28 |

| Figure | Value |
|---|---|
| Worst mismatch, 0.55 to 1.05 V | 0.27% |
| Worst mismatch, 0.45 to 1.15 V | 0.28% |
| Dump tracking error, idle, 0.55 to 1.05 V | 5.8 mV |
| Dump tracking error, idle, 0.45 to 1.15 V | 7.7 mV |
| Current into vctrl with freeze high and UP or DN asserted | 0.93 pA |
| Drift per cycle, PFD at zero lead onto the filter, vctrl at 0.55 / 0.80 / 1.05 V | +0.175 / +0.002 / -0.161 mV |
| Same drift as UP excess at 0.3 pF and 20 uA | +2.6 / +0.03 / -2.4 ps |
| Dump node swing during that run (vctrl at 0.80 V) | 3.0 mV |

The drift points toward the middle of the window from both ends, and at mid-window it is 0.03 ps of equivalent phase offset. Mismatch times overlap is 0.27% of 334 ps, which is 0.9 ps.

### PFD (pfd bench, clocks from CMOS drivers, each output pair loaded by a pump)

| Case | UP width (ps) | DN width (ps) | UP minus DN (ps) |
|---|---|---|---|
| fb with ref | 330.2 | 333.5 | -3.4 |
| fb leads by 50 ps | 371.0 | 319.4 | 51.6 |
| fb lags by 50 ps | 315.9 | 372.8 | -56.8 |

| Figure | Value |
|---|---|
| UP and DN overlap at zero lead | 334 ps |
| Reset pulse (RESET_B low) | 318 ps |
| Complement skew, up/upb on and off | -2.9 / +2.6 ps |
| Complement skew, dn/dnb on and off | +0.3 / -1.7 ps |
| t_en, capturing c5 fall to reset release | 0.144 T (360 ps) |
| en rise to first UP | 2.16 T |
| en fall to UP cleared | 540 ps, both outputs stay below 13 uV afterwards |
| PFD power at 400 MHz | 157 uW |
| Pump power with its 10 uA bias | 189 uW |
| PFD plus pump | 0.346 mW |

### Loop filter (loop_filter bench, vmid from an ideal source)

The table gives the first 0.3 pF filter. With the 0.54 pF capacitor the same bench gives 0.536 pF, and a preset to within 5 mV of vmid in 9.5 ns from 0 V and 15.7 ns from vdd (`benches/blocks/run loop_filter` at tt, in the CI run recorded in runs/ci.txt).

| Figure | Value |
|---|---|
| Capacitance from a 10 uA step | 0.302 pF |
| Preset to within 5 mV of vmid, from 0 V | 5.4 ns |
| Preset to within 5 mV of vmid, from vdd | 8.9 ns |

## Open points

- Only tt was run. The overlap at ss_hot is estimated at 450 to 480 ps from the kit's slower reset, which is close to the 500 ps limit, and it must be measured. The pump cascode headroom is 0.19 V on the NMOS units and 0.30 V on the PMOS units at tt, and both shrink at ss_hot.
- The pump offset was trimmed at tt by the switch sizes and the skew of the complement outputs. It is not matched by construction and will move with corner.
- The replica amplifier cannot supply the full 20 uA net dump current, so with UP or DN held on alone the dump node leaves vctrl (in DC it runs to the rail). During lock only overlap pulses occur and the dump capacitor holds the node within 3 mV. During acquisition, long one-sided pulses will move the dump node and add some charge sharing at the next transfer.
- The preset figures use an ideal vmid. The bias ladder's output impedance adds to these settling times.
- The ibias input of the pump sits at 0.89 V, which the bias generator's PMOS output must tolerate.
- The logic and clock inputs (ref, fb, retime, en, freeze, preset) and vmid carry no wire load here, since the block that drives each net carries it. The nets driven here (up, upb, dn, dnb, vctrl) carry theirs in the driving block, and the pump also loads its ibias net with 20 fF.

The design failures met on the way are kept in doc/design_notes.md.
