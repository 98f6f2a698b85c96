* Output gate testbench, lock, bypass change and reference stop through the output buffer
.include corner.spice
.include cells.spice

.param period={1e-6/fref_mhz}
.param t_stop={24.375*period} t_restart={36.375*period}

Vdd vdd 0 {vdd}
Vgate vgate 0 {vdd}
Vbuf vbuf 0 {vdd}

* Clocks stop and restart while both are high, so the sources themselves make
* no partial pulse and every short pulse at the output is the gate's own.
Vref_pulse ref_pulse 0 pulse(0 {vdd} 0 50p 50p {period/2-50p} {period})
Vtap_pulse tap_pulse 0 pulse(0 {vdd} {period/4} 50p 50p {period/2-50p} {period})
Bref ref_src 0 v = (time > t_stop && time < t_restart) ? vdd : v(ref_pulse)
Btap tap_src 0 v = (time > t_stop && time < t_restart) ? vdd : v(tap_pulse)

* clock drivers
* ref comes from the reference receiver, whose refc also carries seven more
* gate ref pins, the detector and the divider, so its edges are as slow as in
* the core. The bypass duty depends on them.
Rref ref_src ref_in 50
Xreceiver ref_in ref_drive receiver_ip receiver_in vdd 0 reference_receiver
Creceiver_ip receiver_ip 0 5f
Creceiver_in receiver_in 0 5f
Crefc ref_drive 0 50f
Vref_sense ref_drive ref 0
Rtap tap_src tap_in 50
Xtap1 tap_in 0 0 vdd vdd tap_mid sky130_fd_sc_hd__inv_2
Xtap2 tap_mid 0 0 vdd vdd tap_drive sky130_fd_sc_hd__inv_2
Vtap_sense tap_drive tap 0

* other loads on a tap-receiver output
Xtap_pfd tap_drive 0 vdd 0 0 vdd vdd tap_pfd_q sky130_fd_sc_hd__dfrtp_1
Xtap_guard tap_drive 0 0 0 vdd vdd tap_guard_q sky130_fd_sc_hd__dfxtp_1

* Logic levels through 1 kOhm. The last clear comes while the delayed
* reference output is low, 0.15 period after a ref rising edge, since the
* reference delay in the gate lies between a quarter and half a period.
Ven_tap en_tap_src 0 pwl(0 {vdd} {10.3*period} {vdd} {10.3*period+100p} 0)
Ven_ref en_ref_src 0 pwl(0 0 {14.6*period} 0 {14.6*period+100p} {vdd})
Vclear clear_src 0 pwl(0 {vdd} 3n {vdd} {3n+100p} 0
+ {t_stop+8n} 0 {t_stop+8n+100p} {vdd}
+ {38.08*period} {vdd} {38.08*period+100p} 0
+ {43.15*period} 0 {43.15*period+100p} {vdd}
+ {45.3*period} {vdd} {45.3*period+100p} 0)
Ren_tap en_tap_src en_tap 1k
Ren_ref en_ref_src en_ref 1k
Rclear clear_src clear 1k

Xdut tap ref en_tap en_ref clear gate vgate 0 output_gate
Xbuffer gate out vbuf 0 output_buffer
Cload out 0 100f

.csparam tperiod={period}
.option method=trap
.tran {period/200} {49.7*period}

.control
run
let t = tperiod
let mid = @vdd[dc]/2
let low20 = @vdd[dc]*0.2
let high80 = @vdd[dc]*0.8
let tap_window = 5*t
let bypass_window = 18*t

* gate and path delays in tap mode
meas tran gate_rise trig v(tap) val=$&mid rise=1 td=$&tap_window targ v(gate) val=$&mid rise=1 td=$&tap_window
meas tran gate_fall trig v(tap) val=$&mid fall=1 td=$&tap_window targ v(gate) val=$&mid fall=1 td=$&tap_window
meas tran gate_rise_time trig v(gate) val=$&low20 rise=1 td=$&tap_window targ v(gate) val=$&high80 rise=1 td=$&tap_window
meas tran gate_fall_time trig v(gate) val=$&high80 fall=1 td=$&tap_window targ v(gate) val=$&low20 fall=1 td=$&tap_window
meas tran path_rise trig v(tap) val=$&mid rise=1 td=$&tap_window targ v(out) val=$&mid rise=1 td=$&tap_window
meas tran path_fall trig v(tap) val=$&mid fall=1 td=$&tap_window targ v(out) val=$&mid fall=1 td=$&tap_window

* Same in bypass. The reference delay can pass half a period at ss_hot, so each
* gate edge is taken as the first after its own ref edge.
meas tran ref_up when v(ref)=$&mid rise=1 from=$&bypass_window
meas tran bypass_up when v(gate)=$&mid rise=1 from=$&ref_up
meas tran ref_down when v(ref)=$&mid fall=1 from=$&ref_up
meas tran bypass_down when v(gate)=$&mid fall=1 from=$&ref_down
meas tran out_up when v(out)=$&mid rise=1 from=$&bypass_up
meas tran out_down when v(out)=$&mid fall=1 from=$&out_up
let bypass_rise = bypass_up - ref_up
let bypass_fall = bypass_down - ref_down
let bypass_out_high = out_down - out_up
let ref_high = ref_down - ref_up

* input charge over one rising edge
let edge_start = 6.25*t - 300p
let edge_end = 6.25*t + 600p
meas tran tap_charge integ i(Vtap_sense) from=$&edge_start to=$&edge_end
let edge_start = 6*t - 300p
let edge_end = 6*t + 600p
meas tran ref_charge integ i(Vref_sense) from=$&edge_start to=$&edge_end

* supply in tap mode and in bypass
let window_end = 10*t
meas tran gate_current avg i(Vgate) from=$&tap_window to=$&window_end
let bypass_start = 16*t
let bypass_end = 24*t
meas tran bypass_current avg i(Vgate) from=$&bypass_start to=$&bypass_end

* every whole pulse and gap at the output
let high = v(out) gt mid
let points = length(high)
let before = high[0,points-2]
let after = high[1,points-1]
let rises = mean(after gt before)*(points-1)
let falls = mean(after lt before)*(points-1)
let shortest = 100
let k = 1
while k <= rises
  if k <= falls
    meas tran width trig v(out) val=$&mid rise=$&k targ v(out) val=$&mid fall=$&k
    if width < shortest
      let shortest = width
    end
  end
  if k < rises
    let next = k + 1
    meas tran gap trig v(out) val=$&mid fall=$&k targ v(out) val=$&mid rise=$&next
    if gap < shortest
      let shortest = gap
    end
  end
  let k = k + 1
end

let pulses = rises
let min_pulse_pct = 100*shortest/t
let gate_rise_ps = gate_rise*1e12
let gate_fall_ps = gate_fall*1e12
let gate_skew_ps = abs(gate_rise - gate_fall)*1e12
let path_rise_ps = path_rise*1e12
let path_fall_ps = path_fall*1e12
let path_duty_distortion_ps = abs(path_rise - path_fall)*1e12
let bypass_rise_ps = bypass_rise*1e12
let bypass_fall_ps = bypass_fall*1e12
let bypass_duty_distortion_ps = abs(bypass_rise - bypass_fall)*1e12
let bypass_path_distortion_ps = abs(bypass_out_high - ref_high)*1e12
let bypass_duty_pct = 100*bypass_out_high/t
let tap_input_ff = tap_charge/mean(v(vdd))*1e15
let ref_input_ff = ref_charge/mean(v(vdd))*1e15
let gate_power_mw = -gate_current*mean(v(vgate))*1e3
let bypass_power_mw = -bypass_current*mean(v(vgate))*1e3
print pulses min_pulse_pct gate_rise_ps gate_fall_ps gate_skew_ps path_rise_ps path_fall_ps path_duty_distortion_ps bypass_rise_ps bypass_fall_ps bypass_duty_distortion_ps bypass_path_distortion_ps bypass_duty_pct tap_input_ff ref_input_ff gate_power_mw bypass_power_mw
.endc
.end
