* Output gate testbench, mode changes, los and reference stops through the output buffer
.include corner.spice
.include cells.spice

.param period={1e-6/fref_mhz}
.param t_stop={24.375*period} t_restart={36.375*period}
.param t_stop2={55.375*period} t_restart2={67.375*period}

Vdd vdd 0 {vdd}
Vgate vgate 0 {vdd}
Venable venable 0 {vdd}
Vbuf vbuf 0 {vdd}

* Clocks stop and restart while both are high, so the sources themselves make
* no partial pulse and every short pulse at the output is the gate's own.
Vref_pulse ref_pulse 0 pulse(0 {vdd} 0 50p 50p {period/2-50p} {period})
Vtap_pulse tap_pulse 0 pulse(0 {vdd} {period/4} 50p 50p {period/2-50p} {period})
Bref ref_src 0 v = ((time > t_stop && time < t_restart) || (time > t_stop2 && time < t_restart2)) ? vdd : v(ref_pulse)
Btap tap_src 0 v = ((time > t_stop && time < t_restart) || (time > t_stop2 && time < t_restart2)) ? vdd : v(tap_pulse)

* clock drivers
* ref comes from the reference receiver, whose refc also carries the
* detector and the divider, so its edges are as slow as in the core. The
* bypass duty depends on them.
Rref ref_src ref_in 50
Xreceiver ref_in ref_drive receiver_ip receiver_in vdd 0 reference_receiver
Creceiver_ip receiver_ip 0 5f
Creceiver_in receiver_in 0 5f
Crefc ref_drive 0 21f
Vref_sense ref_drive ref 0
Rtap tap_src tap_in 50
Xtap1 tap_in 0 0 vdd vdd tap_mid sky130_fd_sc_hd__inv_2
Xtap2 tap_mid 0 0 vdd vdd tap_drive sky130_fd_sc_hd__inv_2
Vtap_sense tap_drive tap 0

* The other eight gates' ref_b pins, with their taps held low, and the route
Xload1 0 ref_b 0 los 0 load_out1 vdd 0 output_gate
Xload2 0 ref_b 0 los 0 load_out2 vdd 0 output_gate
Xload3 0 ref_b 0 los 0 load_out3 vdd 0 output_gate
Xload4 0 ref_b 0 los 0 load_out4 vdd 0 output_gate
Xload5 0 ref_b 0 los 0 load_out5 vdd 0 output_gate
Xload6 0 ref_b 0 los 0 load_out6 vdd 0 output_gate
Xload7 0 ref_b 0 los 0 load_out7 vdd 0 output_gate
Xload8 0 ref_b 0 los 0 load_out8 vdd 0 output_gate
Cref_b ref_b 0 10f

* other loads on a tap-receiver output
Xtap_pfd tap_drive 0 vdd 0 0 vdd vdd tap_pfd_q sky130_fd_sc_hd__dfrtp_1
Xtap_guard tap_drive 0 0 0 vdd vdd tap_guard_q sky130_fd_sc_hd__dfxtp_1

* Logic levels through 1 kOhm. los comes 8 ns and backstop 16 ns after each
* stop, as the detector raises them, and both fall on the returning edges. The
* los pulse at 43.15 periods lands while the bypass output runs.
Ven_tap en_tap_src 0 pwl(0 {vdd} {10.3*period} {vdd} {10.3*period+100p} 0
+ {51.6*period} 0 {51.6*period+100p} {vdd})
Ven_ref en_ref_src 0 pwl(0 0 {14.1*period} 0 {14.1*period+100p} {vdd}
+ {47.3*period} {vdd} {47.3*period+100p} 0)
Vlos los_src 0 pwl(0 {vdd} {2.3*period} {vdd} {2.3*period+100p} 0
+ {t_stop+8n} 0 {t_stop+8n+100p} {vdd}
+ {38.08*period} {vdd} {38.08*period+100p} 0
+ {43.15*period} 0 {43.15*period+100p} {vdd}
+ {45.3*period} {vdd} {45.3*period+100p} 0
+ {t_stop2+8n} 0 {t_stop2+8n+100p} {vdd}
+ {69.08*period} {vdd} {69.08*period+100p} 0)
Vbackstop backstop_src 0 pwl(0 0 {t_stop+16n} 0 {t_stop+16n+100p} {vdd}
+ {37.08*period} {vdd} {37.08*period+100p} 0
+ {t_stop2+16n} 0 {t_stop2+16n+100p} {vdd}
+ {68.08*period} {vdd} {68.08*period+100p} 0)
Ren_tap en_tap_src en_tap 1k
Ren_ref en_ref_src en_ref 1k
Rlos los_src los 1k
Rbackstop backstop_src backstop 1k

Xenable ref en_ref los backstop ref_b venable 0 reference_enable
Xdut tap ref_b en_tap los backstop gate vgate 0 output_gate
Xbuffer gate out vbuf 0 output_buffer
Cload out 0 100f

.csparam tperiod={period}
.csparam t_restart={t_restart}
.csparam t_restart2={t_restart2}
.option method=trap
.tran {period/200} {72*period}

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

* same in bypass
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

* retiming latencies, enable edge to the retimed enable
let tap_from = 10*t
let ref_from = 14*t
meas tran tap_latency trig v(en_tap) val=$&mid fall=1 td=$&tap_from targ v(xdut.tap_on) val=$&mid fall=1 td=$&tap_from
meas tran ref_latency trig v(en_ref) val=$&mid rise=1 td=$&ref_from targ v(xenable.ref_on) val=$&mid rise=1 td=$&ref_from

* ref_on must settle while refc is low, so each move is timed from the
* falling refc edge that made it.
meas tran ref_on_up when v(xenable.ref_on)=$&mid rise=1 from=$&ref_from
meas tran clock_up when v(ref)=$&mid fall=last to=$&ref_on_up
let off_from = 47.3*t
meas tran ref_on_down when v(xenable.ref_on)=$&mid fall=1 from=$&off_from
meas tran clock_down when v(ref)=$&mid fall=last to=$&ref_on_down
meas tran nand_up when v(xenable.ref_clock)=$&mid rise=1 from=$&ref_on_up
meas tran nand_down when v(xenable.ref_clock)=$&mid rise=1 from=$&ref_on_down

* The output must be low before each return, closed by backstop.
let closed_at = t_restart - 1n
meas tran bypass_stop_out find v(out) at=$&closed_at
let closed_at = t_restart2 - 1n
meas tran tap_stop_out find v(out) at=$&closed_at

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
meas tran enable_current avg i(Venable) from=$&tap_window to=$&window_end
meas tran enable_bypass_current avg i(Venable) from=$&bypass_start to=$&bypass_end

* Every whole pulse and gap at the output once los has closed both paths. The
* flip-flops power up in either state, so the first periods can carry tap or ref.
* Out must be low at the start, or a width comes out negative.
let start = 3*t
let high = v(out) gt mid
let late = time gt start
let points = length(high)
let before = high[0,points-2]
let after = high[1,points-1]
let counted = late[1,points-1]
let rises = mean((after gt before)*counted)*(points-1)
let falls = mean((after lt before)*counted)*(points-1)
let shortest = 100
let k = 1
while k <= rises
  if k <= falls
    meas tran width trig v(out) val=$&mid rise=$&k td=$&start targ v(out) val=$&mid fall=$&k td=$&start
    if width < shortest
      let shortest = width
    end
  end
  if k < rises
    let next = k + 1
    meas tran gap trig v(out) val=$&mid fall=$&k td=$&start targ v(out) val=$&mid rise=$&next td=$&start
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
let enable_power_mw = -enable_current*mean(v(venable))*1e3
let enable_bypass_power_mw = -enable_bypass_current*mean(v(venable))*1e3
let gate_share_mw = gate_power_mw + enable_power_mw/9
let bypass_share_mw = bypass_power_mw + enable_bypass_power_mw/9
let ref_on_rise = ref_on_up - clock_up
let ref_on_fall = ref_on_down - clock_down
let ref_on_worst = ref_on_rise
if ref_on_fall > ref_on_worst
  let ref_on_worst = ref_on_fall
end
let ref_on_rise_ns = ref_on_rise*1e9
let ref_on_fall_ns = ref_on_fall*1e9
let ref_on_slack_ns = (t/2 - ref_on_worst)*1e9
let nand_margin = nand_up - ref_on_up
if nand_down - ref_on_down < nand_margin
  let nand_margin = nand_down - ref_on_down
end
let nand_margin_ns = nand_margin*1e9
let tap_latency_ns = tap_latency*1e9
let ref_latency_ns = ref_latency*1e9
let tap_latency_periods = tap_latency/t
let ref_latency_periods = ref_latency/t
let bypass_stop_out_v = bypass_stop_out
let tap_stop_out_v = tap_stop_out
print pulses min_pulse_pct gate_rise_ps gate_fall_ps gate_skew_ps path_rise_ps path_fall_ps path_duty_distortion_ps bypass_rise_ps bypass_fall_ps bypass_duty_distortion_ps bypass_path_distortion_ps bypass_duty_pct tap_input_ff ref_input_ff gate_power_mw bypass_power_mw enable_power_mw enable_bypass_power_mw gate_share_mw bypass_share_mw ref_on_rise_ns ref_on_fall_ns ref_on_slack_ns nand_margin_ns tap_latency_ns ref_latency_ns tap_latency_periods ref_latency_periods bypass_stop_out_v tap_stop_out_v
.endc
.end
