* Pulse limiter testbench: t_lim and reset time from up and from dn, a 250 MHz train of 1.8 ns pulses, input loads
.include corner.spice
.include cells.spice

Vdd vdd 0 {vdd}
Vss vss 0 0

* up and dn as logic outputs, through 1 kOhm with 100 ps edges
* up: one long pulse, then four 1.8 ns pulses at 250 MHz (the longest a PFD gives in
* the guard window) and a long pulse 2.2 ns after the last
Vup up_src 0 pwl(0 0 1n 0 1.1n {vdd} 7n {vdd} 7.1n 0
+ 20n 0 20.1n {vdd} 21.8n {vdd} 21.9n 0 24n 0 24.1n {vdd} 25.8n {vdd} 25.9n 0
+ 28n 0 28.1n {vdd} 29.8n {vdd} 29.9n 0 32n 0 32.1n {vdd} 33.8n {vdd} 33.9n 0
+ 36n 0 36.1n {vdd} 42n {vdd} 42.1n 0)
Vdn dn_src 0 pwl(0 0 10n 0 10.1n {vdd} 16n {vdd} 16.1n 0)
Rup up_src up_pin 1k
Rdn dn_src dn_pin 1k
Vup_sense up_pin up 0
Vdn_sense dn_pin dn 0

XLIM up dn long vdd vss pulse_limit
XOR vss vss long vss vss vdd vdd freeze sky130_fd_sc_hd__or3_1

.option method=trap
.control
tran 2p 46n
let half = v(vdd)[0]/2

* t_lim and reset from each input alone
meas tran up_on when v(up)=$&half rise=1
meas tran up_off when v(up)=$&half fall=1
meas tran dn_on when v(dn)=$&half rise=1
meas tran dn_off when v(dn)=$&half fall=1
meas tran long_on1 when v(long)=$&half rise=1
meas tran long_off1 when v(long)=$&half fall=1
meas tran long_on2 when v(long)=$&half rise=2
meas tran long_off2 when v(long)=$&half fall=2

* train of 1.8 ns pulses, then a long pulse after a 2.2 ns gap
meas tran train_long_max max v(long) from=20n to=36n
meas tran late_on when v(up)=$&half rise=6
meas tran long_on3 when v(long)=$&half rise=1 td=36n

* input charge over the first edge of each input
meas tran up_charge integ i(vup_sense) from=0.9n to=1.6n
meas tran dn_charge integ i(vdn_sense) from=9.9n to=10.6n

let t_lim_up_ns = (long_on1-up_on)*1e9
let reset_up_ps = (long_off1-up_off)*1e12
let t_lim_dn_ns = (long_on2-dn_on)*1e9
let reset_dn_ps = (long_off2-dn_off)*1e12
let t_lim_after_train_ns = (long_on3-late_on)*1e9
let train_long_max_v = train_long_max
let up_input_ff = up_charge/v(vdd)[0]*1e15
let dn_input_ff = dn_charge/v(vdd)[0]*1e15
foreach name t_lim_up_ns reset_up_ps t_lim_dn_ns reset_dn_ps t_lim_after_train_ns train_long_max_v up_input_ff dn_input_ff
  print $name
end
.endc
.end
