# Device and delay tables

The tables in tables/ are built by `make -C tables tables`, which runs tables/devices.spice and tables/delays.spice with ngspice at tt (1.8 V, 25 °C) and converts the results with tables/generate.py. A clean build takes 21 to 29 s of wall time on one core. Every figure below is from the schematic decks at tt and was read from the CSV files of that run.

## Device sweep

Eight W = 1 um devices (nfet and pfet at L = 0.15, 0.3, 0.5 and 1 um) sit in one deck and share a single `.dc` sweep of |VGS| from 0 to 1.8 V in 10 mV steps at |VDS| = 0.9 V. The pfets have source and bulk on ground and see negative gate and drain voltages, which lets one swept source serve both types. For each device we save id, gm, gds, cgg, cgso, cgdo and cgbo. ft is gm/(2π·Cgg) with Cgg = cgg + cgso + cgdo + cgbo.

Sample rows (W = 1 um, so ID/W is per drawn width):

| Device | L (um) | gm/ID (1/V) | \|VGS\| (V) | ID/W (uA/um) | ft (GHz) | gm/gds |
| --- | --- | --- | --- | --- | --- | --- |
| nfet | 0.15 | 10 | 0.859 | 22.6 | 29.0 | 18.0 |
| nfet | 1 | 10 | 0.774 | 4.10 | 1.14 | 113 |
| pfet | 0.15 | 10 | 0.777 | 4.21 | 6.31 | 8.19 |
| pfet | 1 | 10 | 1.115 | 1.15 | 0.357 | 450 |

The pfet at L = 0.15 um behaves very differently from the longer ones. Its gain stays near 8 at every bias, its sub-threshold slope is about 150 mV/decade, and at a given gm/ID it needs about 0.25 V less |VGS| than at L = 0.3 um. The pfet at L = 0.15 and 0.3 um also has a shoulder in gm/ID near |VGS| = 0.6 to 0.8 V, so the gm/ID tables for those two lengths end at 14 and 15 1/V.

## Delay runs

Each pseudo-NMOS stage has its own 1/2 um driver inverter, a 1/0.15 um NMOS pull-down and a PMOS pull-up with its gate on 0.55, 0.80 or 1.05 V. Pull-up widths are 0.42, 1, 2 and 4 um at L = 0.15 and 0.3 um. The widths are stepped with `alterparam` and `reset`, and every other combination sits in parallel in one transient. The inverters (Wn = 0.5, 1, 2 and 4 um, P/N = 2) are driven by a copy of themselves and run alongside. The input is a 40 ns period pulse with 50 ps edges, so most stages reach their static levels before the next edge.

Pseudo-NMOS stage at 10 fF, pull-up L = 0.15 um (rise / fall delay in ps, swing in V):

| Pull-up W (um) | vctrl 0.55 V | vctrl 0.80 V | vctrl 1.05 V |
| --- | --- | --- | --- |
| 0.42 | 453 / 32, 1.78 | 1267 / 32, 1.79 | not settled |
| 1 | 174 / 34, 1.74 | 420 / 33, 1.77 | 2076 / 32, 1.79 |
| 2 | 88 / 37, 1.68 | 226 / 34, 1.75 | 1315 / 33, 1.79 |
| 4 | 44 / 43, 1.55 | 126 / 38, 1.70 | 888 / 36, 1.78 |

At vctrl = 1.05 V the pull-up sees |VGS| = 0.75 V, which is close to sub-threshold (3.2 uA/um at L = 0.15 um and 0.063 uA/um at L = 0.3 um). A PMOS on vctrl alone therefore changes the rise delay by a factor of 12 to 20 across the window and leaves a stage at L = 0.3 um without a settled output at 1.05 V. The fall delay hardly depends on vctrl, because the pull-down is far stronger than the pull-up.

The CMOS inverter at Wn = 1 um and 10 fF gives 43.7 ps rise and 39.7 ps fall.

The design failures met on the way are kept in doc/design_notes.md.
