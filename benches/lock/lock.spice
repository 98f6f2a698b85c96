Bietap lock: the closed loop released from a preset phase error
.include header.spice
.include cells.spice
.include lock.param

* supply and reference, 50 ohm with 50 ps edges
vsupply vdd 0 {vdd}
vref ref_drive 0 pulse(0 {vdd} {period/4} 50p 50p {period/2-50p} {period})
rref ref_drive ref 50

* logic pins as the logic holds them once the search has picked the band, 1 kohm with 100 ps edges
vband0 band0_drive 0 {vdd*band0_level}
vband1 band1_drive 0 {vdd*band1_level}
vpreset preset_drive 0 0
vpd_en pd_en_drive 0 pwl(0 0 {enable-50p} 0 {enable+50p} {vdd})
vhold hold_drive 0 0
vinner inner_drive 0 {vdd}
ven_tap en_tap_drive 0 {vdd}
ven_ref en_ref_drive 0 0
rband0 band0_drive band0 1k
rband1 band1_drive band1 1k
rpreset preset_drive preset 1k
rpd_en pd_en_drive pd_en 1k
rhold hold_drive hold 1k
rinner inner_drive inner 1k
ren_tap en_tap_drive en_tap 1k
ren_ref en_ref_drive en_ref 1k

xcore ref band0 band1 preset pd_en hold inner en_tap en_ref out1 out2 out3 out4 out5 out6 out7 out8
+ clk_div8 los q1 q2 q3 q5 q6 vc_low vc_high vdd 0 bietap_core

* output pins
cload1 out1 0 100f
cload2 out2 0 100f
cload3 out3 0 100f
cload4 out4 0 100f
cload5 out5 0 100f
cload6 out6 0 100f
cload7 out7 0 100f
cload8 out8 0 100f

.ic v(xcore.vctrl)={vctrl_start}

* T/100 holds the tap times within about 1.3 ps of a T/200 run for two thirds of its CPU.
* At T/50 with device bypass the errors of single cycles scattered by 1 to 2 ps
* and the error sat near 11 ps for 15 cycles, so the closed run keeps T/100 and
* no bypass. The taps are kept for the preset delay before release.
.option method=trap klu
.tran {period/100} {stop} 0 {period/100}
.save v(xcore.c0) v(xcore.c1) v(xcore.c2) v(xcore.c3) v(xcore.c4) v(xcore.c5) v(xcore.c6) v(xcore.c7) v(xcore.c8)
+ v(out2) i(vsupply) v(xcore.vctrl) v(pd_en)

.csparam supply={vdd}
.csparam tperiod={period}
.csparam first_check={first_check}
.csparam chunk={chunk}
.csparam most_checks={checks}
.csparam spread_limit={spread_limit}
.csparam drift_limit={drift_limit}

* The run pauses every chunk from first_check on and takes the errors of the
* last 20 c8 edges, each against the c0 edge nearest one period earlier. It
* stops once their drift (the mean of the later ten less the mean of the
* earlier ten) is under drift_limit and their spread under spread_limit, or
* after most_checks pauses at stop. Time is printed with 17 digits, so a step
* cut below a femtosecond still prints apart.
.control
set wr_singlescale
set wr_vecnames
option numdgt=16
let mid = supply/2
let errors = vector(20)
let check_at = first_check
let checks = 0
stop when time > $&check_at
run
while checks < most_checks
  let edge = 0
  while edge < 20
    let from = check_at - (edge + 1)*tperiod
    meas tran fb_edge when v(xcore.c8)=$&mid rise=1 td=$&from
    let from = fb_edge - 1.5*tperiod
    meas tran ref_edge when v(xcore.c0)=$&mid rise=1 td=$&from
    let errors[edge] = fb_edge - ref_edge - tperiod
    let edge = edge + 1
  end
  let spread = vecmax(errors) - vecmin(errors)
  let drift = abs(mean(errors[0,9]) - mean(errors[10,19]))
  echo "settling check at $&check_at s: drift $&drift s, spread $&spread s"
  if drift < drift_limit
    if spread < spread_limit
      break
    end
  end
  let checks = checks + 1
  delete all
  if checks < most_checks
    let check_at = check_at + chunk
    stop when time > $&check_at
  end
  resume
end
wrdata lock.data v(xcore.c0) v(xcore.c1) v(xcore.c2) v(xcore.c3) v(xcore.c4) v(xcore.c5) v(xcore.c6) v(xcore.c7) v(xcore.c8) v(out2) i(vsupply) v(xcore.vctrl) v(pd_en)
.endc
.end
