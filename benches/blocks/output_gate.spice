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
Rref ref_src ref_in 50
Xref1 ref_in 0 0 vdd vdd ref_mid sky130_fd_sc_hd__inv_2
Xref2 ref_mid 0 0 vdd vdd ref_drive sky130_fd_sc_hd__inv_2
Vref_sense ref_drive ref 0
Rtap tap_src tap_in 50
Xtap1 tap_in 0 0 vdd vdd tap_mid sky130_fd_sc_hd__inv_2
Xtap2 tap_mid 0 0 vdd vdd tap_drive sky130_fd_sc_hd__inv_2
Vtap_sense tap_drive tap 0

* other loads on a tap-receiver output
Xtap_pfd tap_drive 0 vdd 0 0 vdd vdd tap_pfd_q sky130_fd_sc_hd__dfrtp_1
Xtap_guard tap_drive 0 0 0 vdd vdd tap_guard_q sky130_fd_sc_hd__dfxtp_1

* Logic levels through 1 kOhm. The last clear comes while the delayed
* reference output is low, 0.9 period after a ref rising edge.
Ven_tap en_tap_src 0 pwl(0 {vdd} {10.3*period} {vdd} {10.3*period+100p} 0)
Ven_ref en_ref_src 0 pwl(0 0 {14.6*period} 0 {14.6*period+100p} {vdd})
Vclear clear_src 0 pwl(0 {vdd} 3n {vdd} {3n+100p} 0
+ {t_stop+8n} 0 {t_stop+8n+100p} {vdd}
+ {38.08*period} {vdd} {38.08*period+100p} 0
+ {42.9*period} 0 {42.9*period+100p} {vdd}
+ {45.3*period} {vdd} {45.3*period+100p} 0)
Ren_tap en_tap_src en_tap 1k
Ren_ref en_ref_src en_ref 1k
Rclear clear_src clear 1k

Xdut tap ref en_tap en_ref clear gate vgate 0 output_gate
Xbuffer gate out vbuf 0 output_buffer
Cload out 0 100f

.option method=trap
.tran {period/200} {49.7*period}

.control
run
let t = 2.5e-9
let tap_window = 5*t
let bypass_window = 18*t

* gate and path delays in tap mode
meas tran gate_rise trig v(tap) val=0.9 rise=1 td=$&tap_window targ v(gate) val=0.9 rise=1 td=$&tap_window
meas tran gate_fall trig v(tap) val=0.9 fall=1 td=$&tap_window targ v(gate) val=0.9 fall=1 td=$&tap_window
meas tran gate_rise_time trig v(gate) val=0.36 rise=1 td=$&tap_window targ v(gate) val=1.44 rise=1 td=$&tap_window
meas tran gate_fall_time trig v(gate) val=1.44 fall=1 td=$&tap_window targ v(gate) val=0.36 fall=1 td=$&tap_window
meas tran path_rise trig v(tap) val=0.9 rise=1 td=$&tap_window targ v(out) val=0.9 rise=1 td=$&tap_window
meas tran path_fall trig v(tap) val=0.9 fall=1 td=$&tap_window targ v(out) val=0.9 fall=1 td=$&tap_window

* same in bypass
meas tran bypass_rise trig v(ref) val=0.9 rise=1 td=$&bypass_window targ v(gate) val=0.9 rise=1 td=$&bypass_window
meas tran bypass_fall trig v(ref) val=0.9 fall=1 td=$&bypass_window targ v(gate) val=0.9 fall=1 td=$&bypass_window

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
let high = v(out) gt 0.9
let points = length(high)
let before = high[0,points-2]
let after = high[1,points-1]
let rises = mean(after gt before)*(points-1)
let falls = mean(after lt before)*(points-1)
let shortest = 100
let k = 1
while k <= rises
  if k <= falls
    meas tran width trig v(out) val=0.9 rise=$&k targ v(out) val=0.9 fall=$&k
    if width < shortest
      let shortest = width
    end
  end
  if k < rises
    let next = k + 1
    meas tran gap trig v(out) val=0.9 fall=$&k targ v(out) val=0.9 rise=$&next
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
let tap_input_ff = tap_charge/mean(v(vdd))*1e15
let ref_input_ff = ref_charge/mean(v(vdd))*1e15
let gate_power_mw = -gate_current*mean(v(vgate))*1e3
let bypass_power_mw = -bypass_current*mean(v(vgate))*1e3
print pulses min_pulse_pct gate_rise_ps gate_fall_ps gate_skew_ps path_rise_ps path_fall_ps path_duty_distortion_ps bypass_rise_ps bypass_fall_ps bypass_duty_distortion_ps tap_input_ff ref_input_ff gate_power_mw bypass_power_mw
.endc
.end
