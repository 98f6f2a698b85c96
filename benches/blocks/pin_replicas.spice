* Pin replicas testbench: charge and supply power of the core's replica pins against the kit pins they stand for
.include corner.spice
.include cells.spice

.param period={1e-6/fref_mhz}
.param edge=2n

Vdd vdd 0 {vdd}

* driver with the output stage of a tap receiver, from 50 Ohm with 50 ps edges
.subckt tap_driver out vdd vss
Vclk raw vss pulse({vdd} 0 {edge} 50p 50p {period/2-50p} {period})
R1 raw in 50
XMN1 mid in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN2 out mid vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
.ends

* Copies of the replicas in bietap_core (XPCN1/XPCP1 and XGDN0/XGDP0 with their wires)
.subckt clock_replica c vdd vss
XN c_b c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP c_b c vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
CW c_b vss 2f
.ends
.subckt data_replica c vdd vss
XN c_b c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP c_b c vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
CW c_b vss 2f
.ends

* The kit cells extracted from their layouts (make kit-cells) are defined
* inside this subcircuit, so that they do not clash with the plain netlist.
.subckt extracted_pins clock data clock_vdd data_vdd vss
.include ../../../kit/sky130_fd_sc_hd.spice
XCLOCK clock vss vss vss vss clock_vdd clock_vdd clock_q sky130_fd_sc_hd__dfrtp_1
XDATA vss data vss vss data_vdd data_vdd data_q sky130_fd_sc_hd__dfxtp_1
.ends

* every pin from its own driver through a 0 V sense, and on a supply of its own
XD1 clock_kit_drive vdd 0 tap_driver
XD2 clock_replica_drive vdd 0 tap_driver
XD3 clock_extracted_drive vdd 0 tap_driver
XD4 data_kit_drive vdd 0 tap_driver
XD5 data_replica_drive vdd 0 tap_driver
XD6 data_extracted_drive vdd 0 tap_driver
Vclock_kit clock_kit_drive clock_kit 0
Vclock_replica clock_replica_drive clock_replica 0
Vclock_extracted clock_extracted_drive clock_extracted 0
Vdata_kit data_kit_drive data_kit 0
Vdata_replica data_replica_drive data_replica 0
Vdata_extracted data_extracted_drive data_extracted 0
Vclock_kit_supply clock_kit_vdd 0 {vdd}
Vclock_replica_supply clock_replica_vdd 0 {vdd}
Vclock_extracted_supply clock_extracted_vdd 0 {vdd}
Vdata_kit_supply data_kit_vdd 0 {vdd}
Vdata_replica_supply data_replica_vdd 0 {vdd}
Vdata_extracted_supply data_extracted_vdd 0 {vdd}

* pins wired as in bietap_core: the clock pin's D and reset on vss, the data pin's clock on vss
XCLOCK clock_kit 0 0 0 0 clock_kit_vdd clock_kit_vdd clock_q sky130_fd_sc_hd__dfrtp_1
XCLOCK_REPLICA clock_replica clock_replica_vdd 0 clock_replica
XDATA 0 data_kit 0 0 data_kit_vdd data_kit_vdd data_q sky130_fd_sc_hd__dfxtp_1
XDATA_REPLICA data_replica data_replica_vdd 0 data_replica
XEXTRACTED clock_extracted data_extracted clock_extracted_vdd data_extracted_vdd 0 extracted_pins

.csparam tperiod={period}
.option method=trap

.control
tran 1p 17n
let half = v(vdd)[0]/2
let supply = v(vdd)[0]

* charge over the fourth rising and falling edges, supply power over periods 3 to 5
meas tran pin_rise when v(clock_kit)=$&half rise=4
meas tran pin_fall when v(clock_kit)=$&half fall=4
let rise_from = pin_rise - 0.3n
let rise_to = pin_rise + 0.6n
let fall_from = pin_fall - 0.3n
let fall_to = pin_fall + 0.6n
let power_from = 2n + 2*tperiod
let power_to = 2n + 5*tperiod
foreach pin clock_kit clock_replica clock_extracted data_kit data_replica data_extracted
  meas tran q_rise_$pin integ i(v$pin) from=$&rise_from to=$&rise_to
  meas tran q_fall_$pin integ i(v$pin) from=$&fall_from to=$&fall_to
  meas tran t_rise_$pin when v($pin)=$&half rise=4
  meas tran t_fall_$pin when v($pin)=$&half fall=4
  meas tran i_supply_$pin avg i(v{$pin}_supply) from=$&power_from to=$&power_to
end

let clock_kit_rise_ff = q_rise_clock_kit/supply*1e15
let clock_kit_fall_ff = -q_fall_clock_kit/supply*1e15
let clock_kit_supply_uw = -i_supply_clock_kit*supply*1e6
let clock_replica_rise_ff = q_rise_clock_replica/supply*1e15
let clock_replica_fall_ff = -q_fall_clock_replica/supply*1e15
let clock_replica_supply_uw = -i_supply_clock_replica*supply*1e6
let clock_extracted_rise_ff = q_rise_clock_extracted/supply*1e15
let clock_extracted_fall_ff = -q_fall_clock_extracted/supply*1e15
let clock_extracted_supply_uw = -i_supply_clock_extracted*supply*1e6
let data_kit_rise_ff = q_rise_data_kit/supply*1e15
let data_kit_fall_ff = -q_fall_data_kit/supply*1e15
let data_kit_supply_uw = -i_supply_data_kit*supply*1e6
let data_replica_rise_ff = q_rise_data_replica/supply*1e15
let data_replica_fall_ff = -q_fall_data_replica/supply*1e15
let data_replica_supply_uw = -i_supply_data_replica*supply*1e6
let data_extracted_rise_ff = q_rise_data_extracted/supply*1e15
let data_extracted_fall_ff = -q_fall_data_extracted/supply*1e15
let data_extracted_supply_uw = -i_supply_data_extracted*supply*1e6

let clock_rise_ratio = clock_replica_rise_ff/clock_kit_rise_ff
let clock_fall_ratio = clock_replica_fall_ff/clock_kit_fall_ff
let clock_extracted_rise_ratio = clock_extracted_rise_ff/clock_kit_rise_ff
let clock_extracted_fall_ratio = clock_extracted_fall_ff/clock_kit_fall_ff
let clock_replica_rise_shift_ps = (t_rise_clock_replica-t_rise_clock_kit)*1e12
let clock_replica_fall_shift_ps = (t_fall_clock_replica-t_fall_clock_kit)*1e12
let clock_extracted_rise_shift_ps = (t_rise_clock_extracted-t_rise_clock_kit)*1e12
let clock_extracted_fall_shift_ps = (t_fall_clock_extracted-t_fall_clock_kit)*1e12

let data_rise_ratio = data_replica_rise_ff/data_kit_rise_ff
let data_fall_ratio = data_replica_fall_ff/data_kit_fall_ff
let data_extracted_rise_ratio = data_extracted_rise_ff/data_kit_rise_ff
let data_extracted_fall_ratio = data_extracted_fall_ff/data_kit_fall_ff
let data_replica_rise_shift_ps = (t_rise_data_replica-t_rise_data_kit)*1e12
let data_replica_fall_shift_ps = (t_fall_data_replica-t_fall_data_kit)*1e12
let data_extracted_rise_shift_ps = (t_rise_data_extracted-t_rise_data_kit)*1e12
let data_extracted_fall_shift_ps = (t_fall_data_extracted-t_fall_data_kit)*1e12

foreach name clock_kit_rise_ff clock_replica_rise_ff clock_rise_ratio clock_kit_fall_ff clock_replica_fall_ff clock_fall_ratio clock_extracted_rise_ff clock_extracted_fall_ff clock_extracted_rise_ratio clock_extracted_fall_ratio clock_replica_rise_shift_ps clock_replica_fall_shift_ps clock_extracted_rise_shift_ps clock_extracted_fall_shift_ps clock_kit_supply_uw clock_replica_supply_uw clock_extracted_supply_uw data_kit_rise_ff data_replica_rise_ff data_rise_ratio data_kit_fall_ff data_replica_fall_ff data_fall_ratio data_extracted_rise_ff data_extracted_fall_ff data_extracted_rise_ratio data_extracted_fall_ratio data_replica_rise_shift_ps data_replica_fall_shift_ps data_extracted_rise_shift_ps data_extracted_fall_shift_ps data_kit_supply_uw data_replica_supply_uw data_extracted_supply_uw
  print $name
end
.endc
.end
