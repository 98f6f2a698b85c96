* Delay line testbench: band coverage, gain at the 400 MHz lock point, duty and power
.include corner.spice
.include cells.spice

.param ftest=400 vc=0.8 code0=0 code1=0

* supplies, one each for the line, the tap receivers and the rest
Vdd vdd 0 {vdd}
Vline vline 0 {vdd}
Vtap vtap 0 {vdd}

* reference through 50 ohm, 50 ps edges
Vsrc src 0 pulse(0 {vdd} 0.3n 50p 50p {0.5u/ftest-50p} {1u/ftest})
Rsrc src ref 50
Xrefrx ref refc ip in vdd 0 reference_receiver
Crefc refc 0 10f

* control and band code, logic levels through 1 kohm
Vctrl vctrl 0 {vc}
Vband0 code0s 0 {code0*vdd}
Rband0 code0s band0 1k
Vband1 code1s 0 {code1*vdd}
Rband1 code1s band1 1k

Xline ip in t0p t0n t1p t1n t2p t2n t3p t3n t4p t4n t5p t5n t6p t6n t7p t7n t8p t8n vctrl band0 band1 vline 0 delay_line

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

.option method=trap

.control
setplot new
set results = $curplot
let delay_ps = vector(12)
let k = 0

* Tuning curve of every band. Each point runs first at 400 MHz and again at
* its own rate 1/D, because a slow line driven faster than it can swing reads long.
foreach code1 0 1
  foreach code0 0 1
    foreach v 0.55 0.8 1.05
      alterparam code0 = $code0
      alterparam code1 = $code1
      alterparam vc = $v
      reset
      tran 5p 18n 0 10p
      meas tran r0 when v(t0p)=v(t0n) rise=3
      meas tran r8 when v(t8p)=v(t8n) rise=3
      let first = (r8 - r0) * 1e12
      let rate = 1e6 / first
      let stop = 3.2 * first * 1e-12 + 3e-9
      set rate = $&rate
      set stop = $&stop
      alterparam ftest = $rate
      reset
      tran 5p $stop 0 10p
      meas tran r0 when v(t0p)=v(t0n) rise=3
      meas tran r8 when v(t8p)=v(t8n) rise=3
      let value = (r8 - r0) * 1e12
      set value = $&value
      alterparam ftest = 400
      setplot $results
      let delay_ps[k] = $value
      let k = k + 1
    end
  end
end

* coverage, each band from vctrl 1.05 V (slow end) to 0.55 V (fast end)
let band0_d055_ps = delay_ps[0]
echo "band0_d055_ps = $&band0_d055_ps"
let band0_d080_ps = delay_ps[1]
echo "band0_d080_ps = $&band0_d080_ps"
let band0_d105_ps = delay_ps[2]
echo "band0_d105_ps = $&band0_d105_ps"
let band0_f_low_mhz = 1e6 / delay_ps[2]
let band0_f_high_mhz = 1e6 / delay_ps[0]
echo "band0_f_low_mhz = $&band0_f_low_mhz"
echo "band0_f_high_mhz = $&band0_f_high_mhz"
let band1_d055_ps = delay_ps[3]
echo "band1_d055_ps = $&band1_d055_ps"
let band1_d080_ps = delay_ps[4]
echo "band1_d080_ps = $&band1_d080_ps"
let band1_d105_ps = delay_ps[5]
echo "band1_d105_ps = $&band1_d105_ps"
let band1_f_low_mhz = 1e6 / delay_ps[5]
let band1_f_high_mhz = 1e6 / delay_ps[3]
echo "band1_f_low_mhz = $&band1_f_low_mhz"
echo "band1_f_high_mhz = $&band1_f_high_mhz"
let band2_d055_ps = delay_ps[6]
echo "band2_d055_ps = $&band2_d055_ps"
let band2_d080_ps = delay_ps[7]
echo "band2_d080_ps = $&band2_d080_ps"
let band2_d105_ps = delay_ps[8]
echo "band2_d105_ps = $&band2_d105_ps"
let band2_f_low_mhz = 1e6 / delay_ps[8]
let band2_f_high_mhz = 1e6 / delay_ps[6]
echo "band2_f_low_mhz = $&band2_f_low_mhz"
echo "band2_f_high_mhz = $&band2_f_high_mhz"
let band3_d055_ps = delay_ps[9]
echo "band3_d055_ps = $&band3_d055_ps"
let band3_d080_ps = delay_ps[10]
echo "band3_d080_ps = $&band3_d080_ps"
let band3_d105_ps = delay_ps[11]
echo "band3_d105_ps = $&band3_d105_ps"
let band3_f_low_mhz = 1e6 / delay_ps[11]
let band3_f_high_mhz = 1e6 / delay_ps[9]
echo "band3_f_low_mhz = $&band3_f_low_mhz"
echo "band3_f_high_mhz = $&band3_f_high_mhz"

let f_low_mhz = band3_f_low_mhz
let f_high_mhz = band0_f_high_mhz
echo "f_low_mhz = $&f_low_mhz"
echo "f_high_mhz = $&f_high_mhz"

* Overlap of two adjacent bands as a share of the narrower span. A gap
* comes out negative.
let span0 = band0_f_high_mhz - band0_f_low_mhz
let span1 = band1_f_high_mhz - band1_f_low_mhz
let span2 = band2_f_high_mhz - band2_f_low_mhz
let span3 = band3_f_high_mhz - band3_f_low_mhz
let overlap01_pct = 100 * (band1_f_high_mhz - band0_f_low_mhz) / min(span0, span1)
let overlap12_pct = 100 * (band2_f_high_mhz - band1_f_low_mhz) / min(span1, span2)
let overlap23_pct = 100 * (band3_f_high_mhz - band2_f_low_mhz) / min(span2, span3)
let overlap_pct = min(overlap01_pct, min(overlap12_pct, overlap23_pct))
echo "overlap01_pct = $&overlap01_pct"
echo "overlap12_pct = $&overlap12_pct"
echo "overlap23_pct = $&overlap23_pct"
echo "overlap_pct = $&overlap_pct"

* band that holds 400 MHz, band 1 first
let target = 2500
let lock_band = -1
if delay_ps[3] <= target & delay_ps[5] >= target
  let lock_band = 1
else
  if delay_ps[6] <= target & delay_ps[8] >= target
    let lock_band = 2
  end
end
echo "lock_band = $&lock_band"
if lock_band < 0
  echo "error: no middle band holds 400 MHz"
  quit 1
end
let base = 3 * lock_band
let d1 = delay_ps[base]
let d2 = delay_ps[base + 1]
let d3 = delay_ps[base + 2]
let v1 = 0.55
let v2 = 0.8
let v3 = 1.05
if d2 > target
  let vlock = v1 + (target - d1) * (v2 - v1) / (d2 - d1)
else
  let vlock = v2 + (target - d2) * (v3 - v2) / (d3 - d2)
end
if lock_band = 1
  alterparam code0 = 1
  alterparam code1 = 0
else
  alterparam code0 = 0
  alterparam code1 = 1
end

* secant refinement of the lock vctrl, three steps
let slope = (d3 - d1) / (v3 - v1)
let vprev = 0
let dprev = 0
let step = 0
while step < 3
  set value = $&vlock
  alterparam vc = $value
  reset
  tran 5p 18n 0 10p
  meas tran r0 when v(t0p)=v(t0n) rise=3
  meas tran r8 when v(t8p)=v(t8n) rise=3
  let value = (r8 - r0) * 1e12
  set value = $&value
  setplot $results
  let dnow = $value
  if step > 0
    let slope = (dnow - dprev) / (vlock - vprev)
  end
  let vprev = vlock
  let dprev = dnow
  let vlock = vlock + (target - dnow) / slope
  let step = step + 1
end
let vctrl_lock_400 = vlock
echo "vctrl_lock_400 = $&vctrl_lock_400"

* gain, duty and power around the lock point
let kdl_delay = vector(2)
let j = 0
foreach offset -0.025 0.025
  let vrun = vctrl_lock_400 + $offset
  set value = $&vrun
  alterparam vc = $value
  reset
  tran 5p 18n 0 10p
  meas tran r0 when v(t0p)=v(t0n) rise=3
  meas tran r8 when v(t8p)=v(t8n) rise=3
  let value = (r8 - r0) * 1e12
  set value = $&value
  setplot $results
  let kdl_delay[j] = $value
  let j = j + 1
end
let kdl_ps_per_v = (kdl_delay[1] - kdl_delay[0]) / 0.05
echo "kdl_ps_per_v = $&kdl_ps_per_v"

set value = $&vctrl_lock_400
alterparam vc = $value
reset
tran 5p 18n 0 10p
let period = 2.5e-9
meas tran vsupply avg v(vdd)
let mid = vsupply / 2
meas tran r0 when v(t0p)=v(t0n) rise=3
meas tran f0 when v(t0p)=v(t0n) fall=3
meas tran r8 when v(t8p)=v(t8n) rise=3
meas tran f8 when v(t8p)=v(t8n) fall=3
meas tran cr8 when v(c8)=$&mid rise=3
meas tran cf8 when v(c8)=$&mid fall=3
meas tran iline avg i(vline) from=r8 to=r8+period
meas tran itap avg i(vtap) from=r8 to=r8+period
let lock_delay_ps = (r8 - r0) * 1e12
let line_duty_ps = ((f8 - r8) - (f0 - r0)) * 1e12
let receiver_duty_ps = ((cf8 - cr8) - (f8 - r8)) * 1e12
let receiver_delay_ps = (cr8 - r8) * 1e12
let line_power_mw = -iline * vsupply * 1e3
let receivers_power_mw = -itap * vsupply * 1e3
let receiver_power_mw = receivers_power_mw / 9
echo "lock_delay_ps = $&lock_delay_ps"
echo "line_duty_ps = $&line_duty_ps"
echo "receiver_duty_ps = $&receiver_duty_ps"
echo "receiver_delay_ps = $&receiver_delay_ps"
echo "line_power_mw = $&line_power_mw"
echo "receivers_power_mw = $&receivers_power_mw"
echo "receiver_power_mw = $&receiver_power_mw"
.endc
.end
