Detector mutual exclusion: a returning edge bisected onto the timeout decision at 400 MHz
.include header.spice
.include cells.spice

Vdd vdd 0 {vdd}

* Three cycles, a stop low, then the returning cycles. The two trains sit in
* series, so the loop moves the return by altering the second one alone.
Vref_first ref_first 0 pulse(0 {vdd} 0.5n 50p 50p 1.2n 2.5n 3)
Vref_back ref_source ref_first pulse(0 {vdd} 30n 50p 50p 1.2n 2.5n 3)
Rref ref_source ref 50
Xreceiver ref refc ip in vdd 0 reference_receiver

* stage 0 inputs, eight gate ref pins and the divider on refc
Cip ip 0 5f
Cin in 0 5f
Crefc refc 0 28f

XBIAS ibias_cp ibias_amp ibias vmon vout_low vin_low vmid vin_high vout_high vdd 0 bias_generator
XTCP ibias_cp ibias_cp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTAMP ibias_amp ibias_amp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTMON vmon vmon 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdetector refc ibias vout_high los backstop vdd 0 missing_edge_detector

* A comb of breakpoints, 4 ps apart for 1.2 ns from the returning edge, keeps
* the step short while the pair resolves and nowhere else. It drives nothing.
Vcomb comb 0 pulse(0 1 30n 4p 4p 0 8p 150)
Rcomb comb 0 1k

* nine gate pins, the pump freeze, the logic reset and their wiring
Clos los 0 60f
Cbackstop backstop 0 40f

.option method=trap

.control
set width=200
option klu
save refc los xdetector.expired xdetector.grant_time xdetector.grant_edge xdetector.edge_request

* Loop state lives in the const plot, which keeps full precision across runs,
* and each run's plot is dropped once its measures are copied.
setplot const
let supply = @vdd[dc]
let mid = supply/2
let last_edge = 0.5n + 2*2.5n
let window = last_edge + 2n

* The late probe returns 20 ns after the last edge, long after the timeout,
* and gives the undisturbed time grant and the gap at which the returning
* edge reaches refc as expired rises.
option reltol=1e-3 abstol=1e-12 vntol=1e-6 chgtol=1e-14
let back = last_edge + 20n
alter @vref_back[pulse] = [ 0 $&supply $&back 50p 50p 1.2n 2.5n 3 ]
alter @vcomb[pulse] = [ 0 1 $&back 4p 4p 0 8p 150 ]
let stop = back + 1n
tran 20p $&stop
meas tran probe_expired when v(xdetector.expired)=$&mid rise=1 from=$&window
meas tran probe_grant when v(xdetector.grant_time)=$&mid rise=1 from=$&window
meas tran probe_edge when v(refc)=$&mid rise=4
setplot const
let expiry_gap = tran1.probe_expired - last_edge - (tran1.probe_edge - back)
let nominal = tran1.probe_grant - tran1.probe_expired
destroy tran1
echo "probe expiry_gap $&expiry_gap nominal_grant $&nominal"

* The early probe returns 3 ns before that gap, so the edge is granted
* without a rival request.
let back = last_edge + expiry_gap - 3n
alter @vref_back[pulse] = [ 0 $&supply $&back 50p 50p 1.2n 2.5n 3 ]
alter @vcomb[pulse] = [ 0 1 $&back 4p 4p 0 8p 150 ]
let stop = back + 2.5n
tran 20p $&stop
meas tran early_edge when v(refc)=$&mid rise=1 from=$&window
meas tran early_grant when v(xdetector.grant_edge)=$&mid rise=1 from=$&early_edge
setplot const
let nominal_edge = tran1.early_grant - tran1.early_edge
destroy tran1
echo "probe nominal_edge_grant $&nominal_edge"

* Bisection from 400 ps before to 100 ps after the expiry gap, then fixed
* distances on each side of the decision it found. Metastable trajectories
* part at the scale of the numerical error, so these runs are ten times
* tighter than the probes.
option reltol=1e-4 abstol=1e-13 vntol=1e-7 chgtol=1e-16
let lo = expiry_gap - 400p
let hi = expiry_gap + 100p
let bisections = 19
compose distances values 10p 3.16p 1p 316f 100f 31.6f 10f 3.16f
let count = length(distances)
let runs = bisections + 2*count
let run = 1
while run <= runs
  if run <= bisections
    let gap = (lo + hi)/2
    let offset = 0
  else
    let index = run - bisections - 1
    let side = 1
    if index >= count
      let side = -1
      let index = index - count
    end
    let offset = side*distances[index]
    let gap = (lo + hi)/2 + offset
  end
  let back = last_edge + gap
  let stop = back + 2.5n
  alter @vref_back[pulse] = [ 0 $&supply $&back 50p 50p 1.2n 2.5n 3 ]
  alter @vcomb[pulse] = [ 0 1 $&back 4p 4p 0 8p 150 ]
  tran 20p $&stop

  * both requests and both grants
  meas tran edge_at when v(refc)=$&mid rise=1 from=$&window
  meas tran expired_peak max v(xdetector.expired) from=$&window to=$&stop
  meas tran time_peak max v(xdetector.grant_time) from=$&window to=$&stop
  meas tran edge_peak max v(xdetector.grant_edge) from=$&edge_at to=$&stop
  let expired_at = 0
  let time_at = 0
  let grant_edge_at = 0
  if expired_peak > mid
    meas tran expired_rise when v(xdetector.expired)=$&mid rise=1 from=$&window
    let expired_at = expired_rise
  end
  if time_peak > mid
    meas tran time_grant when v(xdetector.grant_time)=$&mid rise=1 from=$&window
    let time_at = time_grant
  end
  if edge_peak > mid
    meas tran edge_grant when v(xdetector.grant_edge)=$&mid rise=1 from=$&edge_at
    let grant_edge_at = edge_grant
  end
  setplot const
  let flag = tran1.time_peak gt mid
  let both = flag*(tran1.edge_peak gt mid)*(tran1.grant_edge_at lt tran1.time_at)
  let at_edge = tran1.edge_at - back
  let at_expired = tran1.expired_at - back
  let at_time = tran1.time_at - back
  let at_grant_edge = tran1.grant_edge_at - back
  destroy tran1

  * times are printed from the returning edge at the source
  echo "arbiter run $&run offset $&offset flag $&flag both $&both edge $&at_edge expired $&at_expired grant_time $&at_time grant_edge $&at_grant_edge"

  if run <= bisections
    if flag = 0
      let lo = gap
    else
      let hi = gap
    end
  end
  let run = run + 1
end
let decision = (lo + hi)/2
echo "decision_gap = $&decision"
.endc
.end
