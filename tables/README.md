# Device and delay tables

`make -C tables tables` runs devices.spice and delays.spice with ngspice in build/tables/ at tt (1.8 V, 25 °C) and writes the CSV files here through generate.py. Each file starts with one comment line and then a header row. An empty field means the figure could not be measured.

| File | Contents |
| --- | --- |
| nfet.csv, pfet.csv | sky130_fd_pr__nfet_01v8 and sky130_fd_pr__pfet_01v8, W = 1 um at L = 0.15, 0.3, 0.5 and 1 um, \|VDS\| = 0.9 V, source on the bulk, against \|VGS\| in 50 mV steps |
| nfet_gmid.csv, pfet_gmid.csv | the same devices against gm/ID in steps of 1 V⁻¹, interpolated from a 10 mV sweep |
| pseudo_nmos.csv | NMOS pull-down of 1/0.15 um driven by a 1/2 um inverter, PMOS pull-up with its gate on vctrl, against load |
| inverter.csv | CMOS inverter with P/N = 2 and L = 0.15 um, driven by a copy of itself, against load |

The device columns are `l_um`, `vgs_v` (`vsg_v` for the pfet), `id_w_ua_um` (drain current per drawn width), `gm_id_v` (gm/ID in 1/V), `ft_ghz`, `gm_gds` (intrinsic gain) and `cgg_w_ff_um` (total gate capacitance per width, overlaps included). We take ft as gm/(2π·Cgg) from the operating point, where Cgg is the model's cgg plus its cgso, cgdo and cgbo. The gm/ID tables cover only the branch that falls steadily into strong inversion and stop at 95% of its peak. The pfet at L = 0.15 and 0.3 um shows a shoulder in gm/ID near |VGS| = 0.6 to 0.8 V, so its gm/ID table ends at 14 and 15 V⁻¹, and pfet.csv has the bias points below that. Near VGS = 0 the drain current of the short devices is mostly leakage.

The delay columns are `cload_ff`, `rise_ps` and `fall_ps` (named by the output edge), and `rise_slew_ps` and `fall_slew_ps` (20 to 80% of the swing). The inverter rows give its size as `wn_um` and `wp_um`. The pseudo-NMOS rows add `wp_um`, `lp_um` and `vctrl_v` for the pull-up, and `vol_v`, `voh_v` and `swing_v` for the static output levels. Delays run from the stage's gate at vdd/2 to its output at mid-swing. The input period is 40 ns, and a stage whose output still moves by more than 1% of its swing in the last 5 ns of a half period has empty fields.
