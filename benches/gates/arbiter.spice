Detector arbiter: a returning edge bisected onto the timeout decision, bypass at 400 MHz
.include header.spice
.include cells.spice

Vdd vdd 0 {vdd}

* Three cycles, a stop low, then the returning cycles. The two trains sit in
* series, so the loop moves the return by altering the second one alone.
Vref_first ref_first 0 pulse(0 {vdd} 1n 50p 50p 1.2n 2.5n 3)
Vref_back ref_source ref_first pulse(0 {vdd} 30n 50p 50p 1.2n 2.5n 3)
Rref ref_source ref 50
Xreceiver ref refc ip in vdd 0 reference_receiver

* stage 0 inputs, seven more gate ref pins and the divider on refc
Cip ip 0 5f
Cin in 0 5f
Crefc refc 0 28f

XBIAS ibias_cp ibias_amp ibias vmon vout_low vin_low vmid vin_high vout_high vdd 0 bias_generator
XTCP ibias_cp ibias_cp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTAMP ibias_amp ibias_amp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTMON vmon vmon 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdetector refc ibias vout_high los vdd 0 missing_edge_detector

* eight more clear inputs, the pump freeze, the logic reset and their wiring
Clos los 0 60f

* one gate in bypass, the case where refc reaches the gate as early as the detector
Ven_ref en_ref_source 0 {vdd}
Ren_ref en_ref_source en_ref 1k
Xgate 0 refc 0 en_ref los gate vdd 0 output_gate
Xbuffer gate out vdd 0 output_buffer
Cout out 0 100f

.option method=trap
.tran 20p 20n

.control
set width=200
save refc los xdetector.expired xdetector.grant_time xdetector.grant_edge xgate.reset_b xgate.ref_late

* Loop state lives in the const plot, which keeps full precision across runs,
* and each run's plot is dropped once its measures are copied.
setplot const
let supply = @vdd[dc]
let mid = supply/2
let last_edge = 1n + 2*2.5n
let window = last_edge + 2n

* with no return, los gives the time around which the sweep starts
option reltol=1e-3 abstol=1e-12 vntol=1e-6 chgtol=1e-14
let back = 1
alter @vref_back[pulse] = [ 0 $&supply $&back 50p 50p 1.2n 2.5n 3 ]
let stop = last_edge + 30n
tran 20p $&stop
meas tran probe_up when v(los)=$&mid rise=1 from=$&window
setplot const
let start_gap = 10p*floor((tran1.probe_up - last_edge - 1n)/10p)
destroy tran1

* A coarse sweep in 100 ps steps finds a gap with los low and the next with los
* set, and bisection then closes on the decision. Both loops are counted.
let lo = 0
let hi = 0
let run = 0
let coarse = 30
let bisections = 16
let gap = start_gap
while run < coarse + bisections
  * Metastable trajectories part at the scale of the numerical error, so the
  * bisection runs with tolerances far tighter than the coarse sweep.
  if run >= coarse
    let gap = (lo + hi)/2
    option reltol=1e-5 abstol=1e-14 vntol=1e-8 chgtol=1e-18
  end
  let back = last_edge + gap
  let stop = back + 2.5n
  alter @vref_back[pulse] = [ 0 $&supply $&back 50p 50p 1.2n 2.5n 3 ]
  tran 20p $&stop

  * the requests, the grants, the clear and the returning edge at the gate
  meas tran edge_at when v(refc)=$&mid rise=1 from=$&window
  meas tran expired_peak max v(xdetector.expired) from=$&window to=$&stop
  meas tran time_peak max v(xdetector.grant_time) from=$&window to=$&stop
  meas tran edge_peak max v(xdetector.grant_edge) from=$&edge_at to=$&stop
  let expired_at = 0
  let time_at = 0
  let grant_edge_at = 0
  let cleared_at = 0
  let late_at = 0
  if expired_peak > mid
    meas tran expired_rise when v(xdetector.expired)=$&mid rise=1 from=$&window
    let expired_at = expired_rise
  end
  if time_peak > mid
    meas tran time_grant when v(xdetector.grant_time)=$&mid rise=1 from=$&window
    meas tran clear_fall when v(xgate.reset_b)=$&mid fall=1 from=$&window
    meas tran late_rise when v(xgate.ref_late)=$&mid rise=1 from=$&edge_at
    let time_at = time_grant
    let cleared_at = clear_fall
    let late_at = late_rise
  end
  if edge_peak > mid
    meas tran edge_grant when v(xdetector.grant_edge)=$&mid rise=1 from=$&edge_at
    let grant_edge_at = edge_grant
  end
  setplot const
  let flag = tran1.time_peak gt mid
  let offset = gap - start_gap
  let at_edge = tran1.edge_at - back
  let at_expired = tran1.expired_at - back
  let at_time = tran1.time_at - back
  let at_grant_edge = tran1.grant_edge_at - back
  let at_cleared = tran1.cleared_at - back
  let at_late = tran1.late_at - back
  destroy tran1

  * times are printed from the returning edge at the source, and the gap from
  * the start of the sweep, so six digits keep every step of the bisection
  echo "arbiter run $&run gap $&gap offset $&offset flag $&flag edge $&at_edge expired $&at_expired grant_time $&at_time grant_edge $&at_grant_edge cleared $&at_cleared late $&at_late"

  if run < coarse
    if flag = 0
      let lo = gap
      let gap = gap + 100p
    else
      let hi = gap
      let run = coarse - 1
    end
  else
    if flag = 0
      let lo = gap
    else
      let hi = gap
    end
  end
  let run = run + 1
end
if hi = 0
  echo "Error: the sweep never reached the los decision"
  quit 1
end
if lo = 0
  echo "Error: los was set at the first gap of the sweep"
  quit 1
end
let decision = (lo + hi)/2
let decision_offset = decision - start_gap
echo "start_gap = $&start_gap"
echo "decision_offset = $&decision_offset"
.endc
.end
