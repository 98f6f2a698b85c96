Bietap model bench: tuning curves of the four bands, the line's control ramped at 500, 400 and 250 MHz
.include header.spice
.include cells.spice
.include parts.spice
.include pins.spice
.include line_stimulus.spice

vsupply vdd 0 {vdd}
rref ref_drive ref 50
vband0 band0_drive 0 0
vband1 band1_drive 0 0
rband0 band0_drive band0 1k
rband1 band1_drive band1 1k

xline ref refc c0 c1 c2 c3 c4 c5 c6 c7 c8 t8p t8n band0 band1 lctl vdd 0 line_part
crefc refc 0 40f
xpins0 c0 vdd 0 tap_pins
xpins1 c1 vdd 0 tap_pins
xpins2 c2 vdd 0 tap_pins
xpins3 c3 vdd 0 tap_pins
xpins4 c4 vdd 0 tap_pins
xpins5 c5 vdd 0 tap_pins
xpins6 c6 vdd 0 tap_pins
xpins7 c7 vdd 0 tap_pins
xpins8 c8 vdd 0 tap_pins

.option method=trap klu
.save v(ref) v(refc) v(lctl) v(t8p) v(t8n) v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7) v(c8)
.control
set wr_singlescale
set wr_vecnames
option numdgt=10
* one run a band
.endc
.end
