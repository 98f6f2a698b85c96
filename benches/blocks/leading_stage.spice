* Leading stage testbench: edge shape at stage 0's input against taps 0 and 1 in every band at vmid
.include corner.spice
.include cells.spice

.csparam supply={vdd}

* supplies
Vdd vdd 0 {vdd}
Vline vline 0 {vdd}

* reference through 50 ohm, 50 ps edges
Vsrc src 0 pulse(0 {vdd} 0.5n 50p 50p 1.1n 2.2n)
Rsrc src ref 50
Xrefrx ref refc ip in vdd 0 reference_receiver
Crefc refc 0 10f

* bias generator, its other outputs as 2/1 diodes
Xbias ibias_cp ibias_amp ibias_timer ibias_monitor vout_low vin_low vmid vin_high vout_high vdd 0 bias_generator
XDCP ibias_cp ibias_cp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDTIMER ibias_timer ibias_timer 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDMONITOR ibias_monitor ibias_monitor 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* vctrl on the loop filter, tied to vmid
Rvmid vmid vctrl_in 1
Vac vctrl_in vctrl 0
Vpreset preset_drive 0 0
Rpreset preset_drive preset 1k
Xfilter vctrl vmid preset vdd 0 loop_filter

* band code through 1 kohm
Vband0 code0s 0 0
Rband0 code0s band0 1k
Vband1 code1s 0 0
Rband1 code1s band1 1k

Xlinebias vctrl ibias_amp pbias vdd 0 line_bias
Xline ip in t0p t0n t1p t1n t2p t2n t3p t3n t4p t4n t5p t5n t6p t6n t7p t7n t8p t8n pbias band0 band1 vline 0 delay_line

* tap receivers, each loaded with the core's pins
Xrx0 t0p t0n c0 vdd 0 tap_receiver
Xrx1 t1p t1n c1 vdd 0 tap_receiver
Xrx2 t2p t2n c2 vdd 0 tap_receiver
Xrx3 t3p t3n c3 vdd 0 tap_receiver
Xrx4 t4p t4n c4 vdd 0 tap_receiver
Xrx5 t5p t5n c5 vdd 0 tap_receiver
Xrx6 t6p t6n c6 vdd 0 tap_receiver
Xrx7 t7p t7n c7 vdd 0 tap_receiver
Xrx8 t8p t8n c8 vdd 0 tap_receiver
Xpfd0 c0 0 vdd 0 0 vdd vdd pfd_q0 sky130_fd_sc_hd__dfrtp_1
Xgrd0 0 c0 vdd 0 0 vdd vdd grd_q0 sky130_fd_sc_hd__dfrtp_1
Xgff0 c0 0 vdd 0 0 vdd vdd gff_q0 sky130_fd_sc_hd__dfrtn_1
Xgnd0 c0 vdd 0 0 vdd vdd gnd_y0 sky130_fd_sc_hd__nand2_1
Xpfd1 c1 0 vdd 0 0 vdd vdd pfd_q1 sky130_fd_sc_hd__dfrtp_1
Xgrd1 0 c1 vdd 0 0 vdd vdd grd_q1 sky130_fd_sc_hd__dfrtp_1
Xgff1 c1 0 vdd 0 0 vdd vdd gff_q1 sky130_fd_sc_hd__dfrtn_1
Xgnd1 c1 vdd 0 0 vdd vdd gnd_y1 sky130_fd_sc_hd__nand2_1

.option method=trap klu

.control
set wr_singlescale
setplot const
let vdd_v = supply

* D(vmid) of each band at tt on the line, the period the line runs at
let period_band = vector(4)
let period_band[0] = 2.14n
let period_band[1] = 2.82n
let period_band[2] = 3.82n
let period_band[3] = 4.51n

foreach code 0 1 2 3
  let code_now = $code
  let level0 = (code_now - 2*floor(code_now/2))*vdd_v
  let level1 = floor(code_now/2)*vdd_v
  alter @vband0[dc] = $&level0
  alter @vband1[dc] = $&level1
  let period = period_band[code_now]
  let width = period/2 - 50p
  let first = period/4
  let start = 2.25*period
  let finish = start + period
  let stop = start + 1.5*period
  let step = period/200
  alter @vsrc[pulse] = [ 0 $&vdd_v $&first 50p 50p $&width $&period ]
  tran $&step $&stop 0 $&step
  meas tran line_ma avg i(vline) from=$&start to=$&finish
  let line_mw_$code = -line_ma*vdd_v*1e3
  print line_mw_$code

  * low level, high level and 20/80 times of each side over the last period,
  * and the level at which the two sides cross on the rising front
  foreach side lp ln
    meas tran low min v(xline.$side) from=$&start to=$&finish
    meas tran high max v(xline.$side) from=$&start to=$&finish
    let th20 = low + 0.2*(high - low)
    let th80 = low + 0.8*(high - low)
    meas tran r20 when v(xline.$side)=$&th20 rise=1 td=$&start
    meas tran r80 when v(xline.$side)=$&th80 rise=1 td=r20
    meas tran f80 when v(xline.$side)=$&th80 fall=1 td=$&start
    meas tran f20 when v(xline.$side)=$&th20 fall=1 td=f80
    let rise_ps = (r80 - r20)*1e12
    let fall_ps = (f20 - f80)*1e12
    let low_mv = low*1e3
    echo band{$code}_{$side}_rise_ps = $&rise_ps
    echo band{$code}_{$side}_fall_ps = $&fall_ps
    echo band{$code}_{$side}_low_mv = $&low_mv
  end
  foreach side t0p t0n t1p t1n
    meas tran low min v($side) from=$&start to=$&finish
    meas tran high max v($side) from=$&start to=$&finish
    let th20 = low + 0.2*(high - low)
    let th80 = low + 0.8*(high - low)
    meas tran r20 when v($side)=$&th20 rise=1 td=$&start
    meas tran r80 when v($side)=$&th80 rise=1 td=r20
    meas tran f80 when v($side)=$&th80 fall=1 td=$&start
    meas tran f20 when v($side)=$&th20 fall=1 td=f80
    let rise_ps = (r80 - r20)*1e12
    let fall_ps = (f20 - f80)*1e12
    let low_mv = low*1e3
    echo band{$code}_{$side}_rise_ps = $&rise_ps
    echo band{$code}_{$side}_fall_ps = $&fall_ps
    echo band{$code}_{$side}_low_mv = $&low_mv
  end
  meas tran cross when v(xline.lp)=v(xline.ln) rise=1 td=$&start
  meas tran cross_v find v(xline.lp) at=$&cross
  let cross_mv = cross_v*1e3
  echo band{$code}_l_cross_mv = $&cross_mv
  foreach side t0 t1
    meas tran cross when v({$side}p)=v({$side}n) rise=1 td=$&start
    meas tran cross_v find v({$side}p) at=$&cross
    let cross_mv = cross_v*1e3
    echo band{$code}_{$side}_cross_mv = $&cross_mv
  end
end
.endc
.end
