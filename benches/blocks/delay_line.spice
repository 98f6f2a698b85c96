* Delay line testbench: band tuning at the ladder taps, gain at the fref_mhz lock point, duty and power
.include corner.spice
.include cells.spice

.csparam supply={vdd}
.csparam fref={fref_mhz}

* supplies, one each for the line, its bias, the tap receivers and the rest
Vdd vdd 0 {vdd}
Vline vline 0 {vdd}
Vlinebias vlinebias 0 {vdd}
Vtap vtap 0 {vdd}

* reference through 50 ohm, 50 ps edges, its rate set by the control block
Vsrc src 0 pulse(0 {vdd} {0.25u/fref_mhz} 50p 50p {0.5u/fref_mhz-50p} {1u/fref_mhz})
Rsrc src ref 50
Xrefrx ref refc ip in vdd 0 reference_receiver
Crefc refc 0 10f

* bias generator, the pump, timer and monitor inputs as 2/1 diodes
Xbias ibias_cp ibias_amp ibias_timer ibias_monitor vout_low vin_low vmid vin_high vout_high vdd 0 bias_generator
XDCP ibias_cp ibias_cp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDTIMER ibias_timer ibias_timer 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDMONITOR ibias_monitor ibias_monitor 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* vctrl on the loop filter, tied to one ladder tap through 1 ohm or set
* between two taps by a 10 Mohm divider
Rvin_low vin_low vctrl_in 1e12
Rvmid vmid vctrl_in 1
Rvin_high vin_high vctrl_in 1e12
Vac vctrl_in vctrl dc 0 ac 1
Vpreset preset_drive 0 0
Rpreset preset_drive preset 1k
Xfilter vctrl vmid preset vdd 0 loop_filter

* band code, logic levels through 1 kohm
Vband0 code0s 0 0
Rband0 code0s band0 1k
Vband1 code1s 0 0
Rband1 code1s band1 1k

Xlinebias vctrl ibias_amp pbias vlinebias 0 line_bias

* a copy of one pull-up with its drain held at vdd/2, for the current at each tap
Xpullup pullup_d pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
Vpullup pullup_d 0 {vdd/2}
Xline ip in t0p t0n t1p t1n t2p t2n t3p t3n t4p t4n t5p t5n t6p t6n t7p t7n t8p t8n pbias band0 band1 vline 0 delay_line

* tap receivers
Xrx0 t0p t0n c0 vtap 0 tap_receiver
Xrx1 t1p t1n c1 vtap 0 tap_receiver
Xrx2 t2p t2n c2 vtap 0 tap_receiver
Xrx3 t3p t3n c3 vtap 0 tap_receiver
Xrx4 t4p t4n c4 vtap 0 tap_receiver
Xrx5 t5p t5n c5 vtap 0 tap_receiver
Xrx6 t6p t6n c6 vtap 0 tap_receiver
Xrx7 t7p t7n c7 vtap 0 tap_receiver
Xrx8 t8p t8n c8 vtap 0 tap_receiver

* receiver loads as in the core: pfd clock, guard data, output-gate flip-flop and nand
Xpfd0 c0 0 vdd 0 0 vdd vdd pfd_q0 sky130_fd_sc_hd__dfrtp_1
Xgrd0 0 c0 vdd 0 0 vdd vdd grd_q0 sky130_fd_sc_hd__dfrtp_1
Xgff0 c0 0 vdd 0 0 vdd vdd gff_q0 sky130_fd_sc_hd__dfrtn_1
Xgnd0 c0 vdd 0 0 vdd vdd gnd_y0 sky130_fd_sc_hd__nand2_1
Xpfd1 c1 0 vdd 0 0 vdd vdd pfd_q1 sky130_fd_sc_hd__dfrtp_1
Xgrd1 0 c1 vdd 0 0 vdd vdd grd_q1 sky130_fd_sc_hd__dfrtp_1
Xgff1 c1 0 vdd 0 0 vdd vdd gff_q1 sky130_fd_sc_hd__dfrtn_1
Xgnd1 c1 vdd 0 0 vdd vdd gnd_y1 sky130_fd_sc_hd__nand2_1
Xpfd2 c2 0 vdd 0 0 vdd vdd pfd_q2 sky130_fd_sc_hd__dfrtp_1
Xgrd2 0 c2 vdd 0 0 vdd vdd grd_q2 sky130_fd_sc_hd__dfrtp_1
Xgff2 c2 0 vdd 0 0 vdd vdd gff_q2 sky130_fd_sc_hd__dfrtn_1
Xgnd2 c2 vdd 0 0 vdd vdd gnd_y2 sky130_fd_sc_hd__nand2_1
Xpfd3 c3 0 vdd 0 0 vdd vdd pfd_q3 sky130_fd_sc_hd__dfrtp_1
Xgrd3 0 c3 vdd 0 0 vdd vdd grd_q3 sky130_fd_sc_hd__dfrtp_1
Xgff3 c3 0 vdd 0 0 vdd vdd gff_q3 sky130_fd_sc_hd__dfrtn_1
Xgnd3 c3 vdd 0 0 vdd vdd gnd_y3 sky130_fd_sc_hd__nand2_1
Xpfd4 c4 0 vdd 0 0 vdd vdd pfd_q4 sky130_fd_sc_hd__dfrtp_1
Xgrd4 0 c4 vdd 0 0 vdd vdd grd_q4 sky130_fd_sc_hd__dfrtp_1
Xgff4 c4 0 vdd 0 0 vdd vdd gff_q4 sky130_fd_sc_hd__dfrtn_1
Xgnd4 c4 vdd 0 0 vdd vdd gnd_y4 sky130_fd_sc_hd__nand2_1
Xpfd5 c5 0 vdd 0 0 vdd vdd pfd_q5 sky130_fd_sc_hd__dfrtp_1
Xgrd5 0 c5 vdd 0 0 vdd vdd grd_q5 sky130_fd_sc_hd__dfrtp_1
Xgff5 c5 0 vdd 0 0 vdd vdd gff_q5 sky130_fd_sc_hd__dfrtn_1
Xgnd5 c5 vdd 0 0 vdd vdd gnd_y5 sky130_fd_sc_hd__nand2_1
Xpfd6 c6 0 vdd 0 0 vdd vdd pfd_q6 sky130_fd_sc_hd__dfrtp_1
Xgrd6 0 c6 vdd 0 0 vdd vdd grd_q6 sky130_fd_sc_hd__dfrtp_1
Xgff6 c6 0 vdd 0 0 vdd vdd gff_q6 sky130_fd_sc_hd__dfrtn_1
Xgnd6 c6 vdd 0 0 vdd vdd gnd_y6 sky130_fd_sc_hd__nand2_1
Xpfd7 c7 0 vdd 0 0 vdd vdd pfd_q7 sky130_fd_sc_hd__dfrtp_1
Xgrd7 0 c7 vdd 0 0 vdd vdd grd_q7 sky130_fd_sc_hd__dfrtp_1
Xgff7 c7 0 vdd 0 0 vdd vdd gff_q7 sky130_fd_sc_hd__dfrtn_1
Xgnd7 c7 vdd 0 0 vdd vdd gnd_y7 sky130_fd_sc_hd__nand2_1
Xpfd8 c8 0 vdd 0 0 vdd vdd pfd_q8 sky130_fd_sc_hd__dfrtp_1
Xgrd8 0 c8 vdd 0 0 vdd vdd grd_q8 sky130_fd_sc_hd__dfrtp_1
Xgff8 c8 0 vdd 0 0 vdd vdd gff_q8 sky130_fd_sc_hd__dfrtn_1
Xgnd8 c8 vdd 0 0 vdd vdd gnd_y8 sky130_fd_sc_hd__nand2_1

.option method=trap klu

.control
set wr_singlescale
setplot const
let vdd_v = supply
let t_ref = 1e-6/fref
let half_v = vdd_v/2
let ladder = vector(3)
let ladder[0] = vdd_v*11/36
let ladder[1] = vdd_v*16/36
let ladder[2] = vdd_v*21/36
let delay_ps = vector(12)
let vctrl_v = vector(12)

* pull-up current at the three taps, and the bandwidth from vctrl to pbias at vmid
foreach tap vin_low vin_high vmid
  alter @rvin_low[resistance] = 1e12
  alter @rvmid[resistance] = 1e12
  alter @rvin_high[resistance] = 1e12
  alter @r$tap[resistance] = 1
  op
  let pullup_ua_$tap = i(vpullup)*1e6
  print pullup_ua_$tap
end
ac dec 20 1e4 1e9
let gain = mag(v(pbias)/v(vctrl))
let gain_low = gain[0]
let gain_norm = gain/gain_low
meas ac bias_bandwidth when gain_norm=0.7071 fall=1
let bias_bandwidth_mhz = bias_bandwidth/1e6
print bias_bandwidth_mhz
setplot const

* Every point runs once at a rate guessed from the points before it, and
* again at its own rate 1/D when the guess was more than 10% off, because a
* slow line driven faster than it can swing reads long.
let guess = 2.2n
let k = 0
foreach code 0 1 2 3
  let code_now = $code
  let bit0 = code_now - 2*floor(code_now/2)
  let bit1 = floor(code_now/2)
  let level0 = bit0*vdd_v
  let level1 = bit1*vdd_v
  alter @vband0[dc] = $&level0
  alter @vband1[dc] = $&level1
  foreach tap 1 0 2
    let low_r = 1e12
    let mid_r = 1e12
    let high_r = 1e12
    if $tap = 0
      let low_r = 1
      let point_guess = 0.78*guess
    end
    if $tap = 1
      let mid_r = 1
      let point_guess = guess
    end
    if $tap = 2
      let high_r = 1
      let point_guess = 1.5*guess
    end
    alter @rvin_low[resistance] = $&low_r
    alter @rvmid[resistance] = $&mid_r
    alter @rvin_high[resistance] = $&high_r
    let period = point_guess
    let pass = 0
    while pass < 2
      let width = period/2 - 50p
      let first = period/4
      let start = 1.25*period
      let stop = start + 1.4*point_guess + 0.6n
      let step = period/50
      alter @vsrc[pulse] = [ 0 $&vdd_v $&first 50p 50p $&width $&period ]
      tran $&step $&stop 0 $&step
      meas tran e0 when v(t0p)=v(t0n) rise=1 td=$&start
      meas tran e1 when v(t1p)=v(t1n) rise=1 td=e0
      meas tran e2 when v(t2p)=v(t2n) rise=1 td=e1
      meas tran e3 when v(t3p)=v(t3n) rise=1 td=e2
      meas tran e4 when v(t4p)=v(t4n) rise=1 td=e3
      meas tran e5 when v(t5p)=v(t5n) rise=1 td=e4
      meas tran e6 when v(t6p)=v(t6n) rise=1 td=e5
      meas tran e7 when v(t7p)=v(t7n) rise=1 td=e6
      meas tran e8 when v(t8p)=v(t8n) rise=1 td=e7
      meas tran vc avg v(vctrl) from=$&start to=$&stop
      set measured = ( $&e0 $&e8 $&vc )
      setplot const
      let delay = $measured[2] - $measured[1]
      let vctrl_v[k] = $measured[3]
      if abs(period/delay - 1) > 0.1
        let period = delay
        let point_guess = delay
        let pass = pass + 1
      else
        let pass = 2
      end
    end
    let delay_ps[k] = delay*1e12
    if $tap = 1
      let guess = delay
    end
    let k = k + 1
  end
  let guess = 1.3*guess
end

* points in the order vmid, vin_low, vin_high within each band
let band0_d_vin_low_ps = delay_ps[1]
let band0_d_vmid_ps = delay_ps[0]
let band0_d_vin_high_ps = delay_ps[2]
let band1_d_vin_low_ps = delay_ps[4]
let band1_d_vmid_ps = delay_ps[3]
let band1_d_vin_high_ps = delay_ps[5]
let band2_d_vin_low_ps = delay_ps[7]
let band2_d_vmid_ps = delay_ps[6]
let band2_d_vin_high_ps = delay_ps[8]
let band3_d_vin_low_ps = delay_ps[10]
let band3_d_vmid_ps = delay_ps[9]
let band3_d_vin_high_ps = delay_ps[11]
print band0_d_vin_low_ps band0_d_vmid_ps band0_d_vin_high_ps
print band1_d_vin_low_ps band1_d_vmid_ps band1_d_vin_high_ps
print band2_d_vin_low_ps band2_d_vmid_ps band2_d_vin_high_ps
print band3_d_vin_low_ps band3_d_vmid_ps band3_d_vin_high_ps

* Lock band as the search picks it: D(vmid)/T inside the guard window
* (0.8 to 1.33 here, the line bench measures it), nearest 1
let target_ps = t_ref*1e12
let lock_band = -1
let best = 1
let b = 0
while b < 4
  let ratio = delay_ps[3*b]/target_ps
  if ratio > 0.8 & ratio < 4/3 & abs(ratio - 1) < best
    let best = abs(ratio - 1)
    let lock_band = b
  end
  let b = b + 1
end
print lock_band
if lock_band < 0
  echo "error: no band puts D(vmid)/T inside the guard window"
  quit 1
end

* lock vctrl, linear in ln D between the two taps that bracket T
let base = 3*lock_band
if delay_ps[base] > target_ps
  let d_a = delay_ps[base + 1]
  let d_b = delay_ps[base]
  let v_a = vctrl_v[base + 1]
  let v_b = vctrl_v[base]
else
  let d_a = delay_ps[base]
  let d_b = delay_ps[base + 2]
  let v_a = vctrl_v[base]
  let v_b = vctrl_v[base + 2]
end
let vlock = v_a + (ln(target_ps) - ln(d_a))*(v_b - v_a)/(ln(d_b) - ln(d_a))
let vctrl_lock_mv = vlock*1e3
print vctrl_lock_mv
let level0 = (lock_band - 2*floor(lock_band/2))*vdd_v
let level1 = floor(lock_band/2)*vdd_v
alter @vband0[dc] = $&level0
alter @vband1[dc] = $&level1

* Gain over vlock +-20 mV. Each point sits on a 10 Mohm divider between the
* two ladder taps around it.
let width = t_ref/2 - 50p
let first = t_ref/4
let start = 1.25*t_ref
let stop = start + 2.4*t_ref + 0.6n
let step = t_ref/50
alter @vsrc[pulse] = [ 0 $&vdd_v $&first 50p 50p $&width $&t_ref ]
let kdl_delay = vector(2)
let kdl_vctrl = vector(2)
let j = 0
foreach offset -0.02 0.02
  let v_point = vlock + $offset
  if v_point < ladder[1]
    let share = (v_point - ladder[0])/(ladder[1] - ladder[0])
    let low_r = share*10e6
    let mid_r = (1 - share)*10e6
    let high_r = 1e12
  else
    let share = (v_point - ladder[1])/(ladder[2] - ladder[1])
    let low_r = 1e12
    let mid_r = share*10e6
    let high_r = (1 - share)*10e6
  end
  alter @rvin_low[resistance] = $&low_r
  alter @rvmid[resistance] = $&mid_r
  alter @rvin_high[resistance] = $&high_r
  tran $&step $&stop 0 $&step
  meas tran e0 when v(t0p)=v(t0n) rise=1 td=$&start
  meas tran e1 when v(t1p)=v(t1n) rise=1 td=e0
  meas tran e2 when v(t2p)=v(t2n) rise=1 td=e1
  meas tran e3 when v(t3p)=v(t3n) rise=1 td=e2
  meas tran e4 when v(t4p)=v(t4n) rise=1 td=e3
  meas tran e5 when v(t5p)=v(t5n) rise=1 td=e4
  meas tran e6 when v(t6p)=v(t6n) rise=1 td=e5
  meas tran e7 when v(t7p)=v(t7n) rise=1 td=e6
  meas tran e8 when v(t8p)=v(t8n) rise=1 td=e7
  meas tran f0 when v(t0p)=v(t0n) fall=1 td=e0
  meas tran f8 when v(t8p)=v(t8n) fall=1 td=e8
  meas tran cr8 when v(c8)=$&half_v rise=1 td=e7
  meas tran cf8 when v(c8)=$&half_v fall=1 td=cr8
  let next = start + t_ref
  meas tran vc avg v(vctrl) from=$&start to=$&next
  meas tran iline avg i(vline) from=$&start to=$&next
  meas tran ibias avg i(vlinebias) from=$&start to=$&next
  meas tran itap avg i(vtap) from=$&start to=$&next
  set measured = ( $&e0 $&e8 $&vc $&f0 $&f8 $&cr8 $&cf8 $&iline $&ibias $&itap )
  setplot const
  let kdl_delay[j] = $measured[2] - $measured[1]
  let kdl_vctrl[j] = $measured[3]
  let line_duty_ps = (($measured[5] - $measured[2]) - ($measured[4] - $measured[1]))*1e12
  let receiver_duty_ps = (($measured[7] - $measured[6]) - ($measured[5] - $measured[2]))*1e12
  let receiver_delay_ps = ($measured[6] - $measured[2])*1e12
  let line_power_mw = -$measured[8]*vdd_v*1e3
  let line_bias_power_mw = -$measured[9]*vdd_v*1e3
  let receiver_power_mw = -$measured[10]*vdd_v*1e3/9
  let j = j + 1
end
let kdl_ps_per_v = (kdl_delay[1] - kdl_delay[0])/(kdl_vctrl[1] - kdl_vctrl[0])*1e12
let lock_delay_ps = (kdl_delay[0] + kdl_delay[1])/2*1e12
print kdl_ps_per_v lock_delay_ps
print line_duty_ps receiver_duty_ps receiver_delay_ps
print line_power_mw line_bias_power_mw receiver_power_mw
.endc
.end
