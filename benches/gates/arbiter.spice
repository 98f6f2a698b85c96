Detector arbiter: a returning edge bisected onto the timeout decision at 400 MHz, one gate in bypass and one locked
.include header.spice
.include cells.spice

Vdd vdd 0 {vdd}

* Three cycles, a stop low, then the returning cycles. The two trains sit in
* series, so the loop moves the return by altering the second one alone.
Vref_first ref_first 0 pulse(0 {vdd} 0.5n 50p 50p 1.2n 2.5n 3)
Vref_back ref_source ref_first pulse(0 {vdd} 30n 50p 50p 1.2n 2.5n 3)
Rref ref_source ref 50
Xreceiver ref refc ip in vdd 0 reference_receiver

* stage 0 inputs, six more gate ref pins and the divider on refc
Cip ip 0 5f
Cin in 0 5f
Crefc refc 0 24.4f

* Tap 1 stand-in, T/8 + 0.58 ns behind the reference at the source, as in
* the return sweep
Vtap_first tap_first 0 pulse(0 {vdd} 1.3925n 50p 50p 1.2n 2.5n 3)
Vtap_back tap_source tap_first pulse(0 {vdd} 30.8925n 50p 50p 1.2n 2.5n 3)
Rtap tap_source tap_in 50
Xtap1 tap_in 0 0 vdd vdd tap_mid sky130_fd_sc_hd__inv_2
Xtap2 tap_mid 0 0 vdd vdd tap sky130_fd_sc_hd__inv_2

XBIAS ibias_cp ibias_amp ibias vmon vout_low vin_low vmid vin_high vout_high vdd 0 bias_generator
XTCP ibias_cp ibias_cp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTAMP ibias_amp ibias_amp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTMON vmon vmon 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdetector refc ibias vout_high los vdd 0 missing_edge_detector

* six more clear inputs, the pump freeze, the logic reset and their wiring
Clos los 0 51f

* One gate in bypass, where refc reaches the gate as early as the detector,
* and one locked on the tap stand-in. Enables through 1 kOhm.
Von on_source 0 {vdd}
Voff off_source 0 0
Rbypass_tap off_source bypass_en_tap 1k
Rbypass_ref on_source bypass_en_ref 1k
Rlocked_tap on_source locked_en_tap 1k
Rlocked_ref off_source locked_en_ref 1k
Xbypass 0 refc bypass_en_tap bypass_en_ref los gate_bypass vdd 0 output_gate
Xbuffer_bypass gate_bypass out_bypass vdd 0 output_buffer
Cout_bypass out_bypass 0 100f
Xlocked tap refc locked_en_tap locked_en_ref los gate_locked vdd 0 output_gate
Xbuffer_locked gate_locked out_locked vdd 0 output_buffer
Cout_locked out_locked 0 100f

.option method=trap

.control
set width=200
option klu
save refc tap los xdetector.expired xdetector.grant_time xdetector.grant_edge xbypass.reset_b xbypass.ref_late xlocked.reset_b

* Loop state lives in the const plot, which keeps full precision across runs,
* and each run's plot is dropped once its measures are copied.
setplot const
let supply = @vdd[dc]
let mid = supply/2
let last_edge = 0.5n + 2*2.5n
let window = last_edge + 2n

* The probe returns 20 ns late, long after the timeout, and gives the
* undisturbed grant and the gap at which the returning edge reaches refc
* as expired rises.
option reltol=1e-3 abstol=1e-12 vntol=1e-6 chgtol=1e-14
let back = last_edge + 20n
let tap_back = back + 2.5n/8 + 0.58n
alter @vref_back[pulse] = [ 0 $&supply $&back 50p 50p 1.2n 2.5n 3 ]
alter @vtap_back[pulse] = [ 0 $&supply $&tap_back 50p 50p 1.2n 2.5n 3 ]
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

* Bisection from 90 ps before to 30 ps after that gap. Metastable
* trajectories part at the scale of the numerical error, so the bisection
* runs ten times tighter than the probe. At this setting the grant stops
* growing about 0.1 ps from the decision, and the bench fits above that.
* A hundred times tighter costs about 290 CPU seconds a run against 45.
option reltol=1e-4 abstol=1e-13 vntol=1e-7 chgtol=1e-16
let lo = expiry_gap - 90p
let hi = expiry_gap + 30p
let run = 1
let bisections = 16
while run <= bisections
  let gap = (lo + hi)/2
  let back = last_edge + gap
  let tap_back = back + 2.5n/8 + 0.58n
  let stop = back + 2.5n
  alter @vref_back[pulse] = [ 0 $&supply $&back 50p 50p 1.2n 2.5n 3 ]
  alter @vtap_back[pulse] = [ 0 $&supply $&tap_back 50p 50p 1.2n 2.5n 3 ]
  tran 20p $&stop

  * the requests, the grants, each gate's clear and its returning edge
  meas tran edge_at when v(refc)=$&mid rise=1 from=$&window
  meas tran expired_peak max v(xdetector.expired) from=$&window to=$&stop
  meas tran time_peak max v(xdetector.grant_time) from=$&window to=$&stop
  meas tran edge_peak max v(xdetector.grant_edge) from=$&edge_at to=$&stop
  let expired_at = 0
  let time_at = 0
  let grant_edge_at = 0
  let cleared_at = 0
  let late_at = 0
  let locked_cleared_at = 0
  let tap_at = 0
  if expired_peak > mid
    meas tran expired_rise when v(xdetector.expired)=$&mid rise=1 from=$&window
    let expired_at = expired_rise
  end
  if time_peak > mid
    meas tran time_grant when v(xdetector.grant_time)=$&mid rise=1 from=$&window
    meas tran clear_fall when v(xbypass.reset_b)=$&mid fall=1 from=$&window
    meas tran late_rise when v(xbypass.ref_late)=$&mid rise=1 from=$&edge_at
    meas tran locked_clear_fall when v(xlocked.reset_b)=$&mid fall=1 from=$&window
    meas tran tap_rise when v(tap)=$&mid rise=1 from=$&edge_at
    let time_at = time_grant
    let cleared_at = clear_fall
    let late_at = late_rise
    let locked_cleared_at = locked_clear_fall
    let tap_at = tap_rise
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
  let at_cleared = tran1.cleared_at - back
  let at_late = tran1.late_at - back
  let at_locked_cleared = tran1.locked_cleared_at - back
  let at_tap = tran1.tap_at - back
  destroy tran1

  * times are printed from the returning edge at the source
  echo "arbiter run $&run gap $&gap flag $&flag both $&both edge $&at_edge expired $&at_expired grant_time $&at_time grant_edge $&at_grant_edge cleared $&at_cleared late $&at_late locked_cleared $&at_locked_cleared tap $&at_tap"

  if flag = 0
    let lo = gap
  else
    let hi = gap
  end
  let run = run + 1
end
let decision = (lo + hi)/2
echo "decision_gap = $&decision"
.endc
.end
