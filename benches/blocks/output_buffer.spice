* Output buffer testbench, 400 MHz from a tap-receiver-like driver into 100 fF
.include corner.spice
.include cells.spice

.param period={1e-6/fref_mhz}

* supplies, the buffer on its own rail for power
Vdd vdd 0 {vdd}
Vbuf vbuf 0 {vdd}

* driver: 50 Ohm source, two kit inverters
Vclk src 0 pulse(0 {vdd} {period/4} 50p 50p {period/2-50p} {period})
Rsrc src drive0 50
Xdrv1 drive0 0 0 vdd vdd drive1 sky130_fd_sc_hd__inv_2
Xdrv2 drive1 0 0 vdd vdd in sky130_fd_sc_hd__inv_2

Xdut in out vbuf 0 output_buffer
Cload out 0 100f

.option method=trap
.tran {period/200} {12*period}

.control
run
* thresholds at half and 20/80 % of the corner's supply
let mid = @vdd[dc]/2
let low20 = @vdd[dc]*0.2
let high80 = @vdd[dc]*0.8
meas tran rise_delay trig v(in) val=$&mid rise=8 targ v(out) val=$&mid rise=8
meas tran fall_delay trig v(in) val=$&mid fall=8 targ v(out) val=$&mid fall=8
meas tran in_high trig v(in) val=$&mid rise=8 targ v(in) val=$&mid fall=8
meas tran out_high trig v(out) val=$&mid rise=8 targ v(out) val=$&mid fall=8
meas tran out_rise_time trig v(out) val=$&low20 rise=8 targ v(out) val=$&high80 rise=8
meas tran out_fall_time trig v(out) val=$&high80 fall=8 targ v(out) val=$&low20 fall=8
meas tran buffer_current avg i(Vbuf) from=10n to=30n
let delay_rise_ps = rise_delay*1e12
let delay_fall_ps = fall_delay*1e12
let duty_distortion_ps = abs(out_high - in_high)*1e12
let rise_time_ps = out_rise_time*1e12
let fall_time_ps = out_fall_time*1e12
let power_mw = -buffer_current*mean(v(vbuf))*1e3
print delay_rise_ps delay_fall_ps duty_distortion_ps rise_time_ps fall_time_ps power_mw
.endc
.end
