Reference returning across the detector timeout and backstop: detector, a bypass and a locked output gate with their buffers
.include corner.spice
.include cells.spice

Vdd vdd 0 {vdd}

* Reference through 50 ohm with 50 ps edges. Leading cycles, a last pulse that
* ends as an ordinary one or is held high through the stop, then the returning
* cycles. The three sources sit in series, so the control loop sets the stop
* and the return by altering the last two alone.
Vref_first ref_first 0 pulse(0 {vdd} 0.5n 50p 50p 1.2n 2.5n 4)
Vref_hold ref_held ref_first pulse(0 {vdd} 10.5n 50p 50p 1.2n 1u 1)
Vref_back ref_source ref_held pulse(0 {vdd} 40n 50p 50p 1.2n 2.5n 3)
Rref ref_source ref 50
Xreceiver ref refc ip in vdd 0 reference_receiver

* Stage 0 inputs, and the divider on refc. The gates take no refc pin of
* their own, and the second reference enable here loads refc beyond the core.
Cip ip 0 5f
Cin in 0 5f
Crefc refc 0 3f

* Tap 1 stand-in. In the core c1 trails refc by stage 0 (T/8) and a tap
* receiver (453 ps) at least, so the source runs T/8 + 0.58 ns behind the
* reference, and the inverter pair here is about 150 ps quicker than refc.
Vtap_first tap_first 0 pulse(0 {vdd} 1.39n 50p 50p 1.2n 2.5n 4)
Vtap_hold tap_held tap_first pulse(0 {vdd} 11.39n 50p 50p 1.2n 1u 1)
Vtap_back tap_source tap_held pulse(0 {vdd} 40.89n 50p 50p 1.2n 2.5n 3)
Rtap tap_source tap_in 50
Xtap1 tap_in 0 0 vdd vdd tap_mid sky130_fd_sc_hd__inv_2
Xtap2 tap_mid 0 0 vdd vdd tap sky130_fd_sc_hd__inv_2

* enables through 1 kOhm, one gate in each mode
Von on_source 0 {vdd}
Voff off_source 0 0
Rbypass_tap off_source bypass_en_tap 1k
Rbypass_ref on_source bypass_en_ref 1k
Rlocked_tap on_source locked_en_tap 1k
Rlocked_ref off_source locked_en_ref 1k

* timer current and trip point from the bias generator, its unused outputs
* ending in diodes
XBIAS ibias_cp ibias_amp ibias vmon vout_low vin_low vmid vin_high vout_high vdd 0 bias_generator
XTCP ibias_cp ibias_cp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTAMP ibias_amp ibias_amp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTMON vmon vmon 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdetector refc ibias vout_high los backstop vdd 0 missing_edge_detector

* seven more gates' los and backstop pins, the pump freeze, the logic reset
* and their wiring
Clos los 0 45f
Cbackstop backstop 0 35f

* Each gate has a reference enable of its own here, because the two run in
* different modes. The bypass gate's ref_b carries eight more gates' pins and
* the route.
Xenable_bypass refc bypass_en_ref los backstop bypass_ref_b vdd 0 reference_enable
Cbypass_ref_b bypass_ref_b 0 70f
Xenable_locked refc locked_en_ref los backstop locked_ref_b vdd 0 reference_enable
Xbypass 0 bypass_ref_b bypass_en_tap los backstop gate_bypass vdd 0 output_gate
Xbuffer_bypass gate_bypass out_bypass vdd 0 output_buffer
Cout_bypass out_bypass 0 100f
Xlocked tap locked_ref_b locked_en_tap los backstop gate_locked vdd 0 output_gate
Xbuffer_locked gate_locked out_locked vdd 0 output_buffer
Cout_locked out_locked 0 100f

.csparam rate_mhz={fref_mhz}
.option method=trap

.control
set width=200
option klu
let supply = @vdd[dc]
let half_supply = supply/2
let near_top = supply - 0.3
let worst_pct = 1000
let worst_gap_ns = 0
let worst_rate = 0
let worst_case = 0
let los_min = 1000
let gaps_run = 0
let glitches = 0
let decisions_crossed = 0
let decision_count = 0
let stop_low_backstop = 0
let bad_measures = 0
* One rate a run, the run's fref_mhz. signoff runs the rows at 250, 400 and
* 500 MHz, and by hand FREF_MHZ sets it (400 MHz by default).
set rates = ( $&rate_mhz )
set sides = ( bypass locked )
set cases = ( 1 2 3 4 5 )
save out_bypass out_locked los backstop refc xdetector.expired xdetector.backstop_trip

* Cases: 1 stops low and returns across the timeout, 2 stops high and
* returns across the timeout, 3 stops high and returns across the backstop,
* 4 stops low and returns across the backstop timer's trip, 5 stops low and
* returns 2 ns after that trip, where backstop must stay low. The gap runs from
* the last rising edge to the first returning rising edge at the source, and
* a reference held high falls half a period before that edge. The retiming
* flip-flops come out of the operating point enabled and los set, so the
* gates pass and then drop a few pulses before they settle. Each output is
* measured from two steps before its last rise ahead of the stop, and a gate
* that passed no pulse there fails the measure. With 50 ps of margin alone the
* rise at ss_cold fell in the step that holds td, where meas missed it while
* the edge count saw it, and widths came out negative. A los that is still
* high at the end of a run counts its width so far.
* Seven cycles run before the stop. los from the operating point falls on the
* third edge, and the reference enable then needs two falling edges of refc.
* At 500 MHz at ss_cold the enable's request rose 0.11 ns after the first, so
* with five cycles the bypass gate had not opened by the stop, and with six it
* opened on the last edge alone.
let cycles = 7
let leading = cycles - 1
let tap_offset = 0.58n
let probe_gap = 45n
let back_cycles = 3
foreach rate $rates
  let t = 1e-6/$rate
  let half = t/2 - 50p
  let eighth = t/8
  let first_edge = 0.5n
  let last_edge = first_edge + (cycles - 1)*t
  * A step of T/50, as in the gates bench, moves single output edges by a
  * few ps against T/100 and halves the cost of a run.
  let step = t/50
  let window = last_edge + 2n
  let tap_first = first_edge + eighth + tap_offset
  let tap_last = last_edge + eighth + tap_offset
  alter @vref_first[pulse] = [ 0 $&supply $&first_edge 50p 50p $&half $&t $&leading ]
  alter @vtap_first[pulse] = [ 0 $&supply $&tap_first 50p 50p $&half $&t $&leading ]

  * The probe stops high and never returns. It times expired, the backstop
  * timer's trip and backstop against refc, as gaps at the source.
  let held = probe_gap
  let back = last_edge + 2*probe_gap
  let tap_back = back + eighth + tap_offset
  let stop = last_edge + probe_gap
  alter @vref_hold[pulse] = [ 0 $&supply $&last_edge 50p 50p $&held 1u 1 ]
  alter @vtap_hold[pulse] = [ 0 $&supply $&tap_last 50p 50p $&held 1u 1 ]
  alter @vref_back[pulse] = [ 0 $&supply $&back 50p 50p $&half $&t $&back_cycles ]
  alter @vtap_back[pulse] = [ 0 $&supply $&tap_back 50p 50p $&half $&t $&back_cycles ]
  tran $&step $&stop 0 $&step
  meas tran probe_refc when v(refc)=$&half_supply rise=$&cycles
  meas tran probe_expired when v(xdetector.expired)=$&half_supply rise=1 from=$&window
  meas tran probe_trip when v(xdetector.backstop_trip)=$&half_supply rise=1 from=$&window
  meas tran probe_backstop when v(backstop)=$&half_supply rise=1 from=$&window
  setplot const
  let expiry_gap = tran1.probe_expired - tran1.probe_refc
  let trip_gap = tran1.probe_trip - tran1.probe_refc
  let backstop_ns = (tran1.probe_backstop - tran1.probe_refc)*1e9
  destroy all
  let expiry_ns = expiry_gap*1e9
  let trip_ns = trip_gap*1e9
  echo "$rate MHz: expired at gap $&expiry_ns ns, backstop timer trips at gap $&trip_ns ns, backstop $&backstop_ns ns after the last refc edge"

  foreach case $cases
    * each case's bracket of gaps around its decision
    * After a stop high both decisions sat below a 300 ps bracket at 500 MHz
    * at ss_hot and ss_cold, and case 2 sat above it at 250 MHz at ff_cold, so
    * cases 2 and 3 reach further. At ss_cold case 4's decision lay below a
    * 400 ps bracket at 400 and 500 MHz, so it reaches 700 ps back.
    let bisections = 3
    if $case = 1
      let lo = expiry_gap - 300p
      let hi = expiry_gap - 20p
    end
    if $case = 2
      let lo = expiry_gap - 1.3n
      let hi = expiry_gap + 300p
      let bisections = 4
    end
    if $case = 3
      let lo = trip_gap + t/2 - 700p
      let hi = trip_gap + t/2 + 400p
      let bisections = 4
    end
    if $case = 4
      let lo = trip_gap - 700p
      let hi = trip_gap + 100p
    end
    if $case = 5
      let lo = trip_gap + 2n
      let hi = trip_gap + 2n
      let bisections = 1
    end
    let edge_seen = 0
    let threshold_seen = 0
    let run = 1
    while run <= bisections
      let gap = (lo + hi)/2
      let back = last_edge + gap
      let tap_back = back + eighth + tap_offset
      let held = half
      if $case = 2
        let held = gap - t/2 - 50p
      end
      if $case = 3
        let held = gap - t/2 - 50p
      end
      let stop = back + (back_cycles - 0.5)*t + 1n
      alter @vref_hold[pulse] = [ 0 $&supply $&last_edge 50p 50p $&held 1u 1 ]
      alter @vtap_hold[pulse] = [ 0 $&supply $&tap_last 50p 50p $&held 1u 1 ]
      alter @vref_back[pulse] = [ 0 $&supply $&back 50p 50p $&half $&t $&back_cycles ]
      alter @vtap_back[pulse] = [ 0 $&supply $&tap_back 50p 50p $&half $&t $&back_cycles ]
      tran $&step $&stop 0 $&step

      * every whole high pulse and low gap at both buffer outputs, and part
      * pulses, rises past 0.3 V that never come within 0.3 V of vdd
      let shortest = 1
      let partial = 0
      let misses = 0
      foreach side $sides
        meas tran last_rise when v(out_$side)=$&half_supply rise=last from=$&first_edge to=$&window
        let start = last_rise - 50p - 2*step
        let late = time gt start
        let high = (v(out_$side) gt half_supply)*late
        let points = length(high)
        let rises = floor(mean(high[1,points-1] gt high[0,points-2])*(points-1) + 0.5)
        let falls = floor(mean(high[1,points-1] lt high[0,points-2])*(points-1) + 0.5)
        let above = (v(out_$side) gt 0.3)*late
        let full = (v(out_$side) gt near_top)*late
        let partial = partial + floor(mean(above[1,points-1] gt above[0,points-2])*(points-1) + 0.5)
        let partial = partial - floor(mean(full[1,points-1] gt full[0,points-2])*(points-1) + 0.5)
        let k = 1
        while k <= rises
          if k <= falls
            let width = -1
            meas tran width trig v(out_$side) val=$&half_supply td=$&start rise=$&k targ v(out_$side) val=$&half_supply td=$&start fall=$&k
            if width <= 0
              let misses = misses + 1
            end
            if width/t < shortest
              let shortest = width/t
            end
          end
          if k < rises
            let next = k + 1
            let space = -1
            meas tran space trig v(out_$side) val=$&half_supply td=$&start fall=$&k targ v(out_$side) val=$&half_supply td=$&start rise=$&next
            if space <= 0
              let misses = misses + 1
            end
            if space/t < shortest
              let shortest = space/t
            end
          end
          let k = k + 1
        end
      end

      * the decision of this case, and los width from its rise
      meas tran los_peak max v(los) from=$&window to=$&stop
      meas tran backstop_peak max v(backstop) from=$&window to=$&stop
      meas tran trip_peak max v(xdetector.backstop_trip) from=$&window to=$&stop
      let los_width = 1000
      if los_peak > half_supply
        meas tran los_up when v(los)=$&half_supply rise=1 from=$&window
        meas tran los_end min v(los) from=$&los_up to=$&stop
        let los_width = (stop - los_up)/t
        if los_end < half_supply
          meas tran los_down when v(los)=$&half_supply fall=1 from=$&los_up
          let los_width = (los_down - los_up)/t
        end
      else
        if los_peak > 0.3
          let los_width = 0
        end
      end
      let crossed = los_peak gt 0.3
      if $case = 3
        let crossed = backstop_peak gt 0.3
      end
      if $case = 4
        let crossed = trip_peak gt half_supply
      end
      if $case = 5
        let crossed = backstop_peak gt 0.3
      end
      set result = ( $&gap $&shortest $&los_width $&crossed $&partial $&backstop_peak $&misses )
      setplot const
      destroy all

      let gap = $result[1]
      let pct = 100*$result[2]
      let gap_ns = gap*1e9
      echo "$rate MHz case $case gap $&gap_ns ns: shortest output pulse $&pct %, crossed $result[4], los $result[3] periods, backstop peak $result[6] V, part pulses $result[5]"
      if pct < worst_pct
        let worst_pct = pct
        let worst_gap_ns = gap_ns
        let worst_rate = $rate
        let worst_case = $case
      end
      if $result[3] < los_min
        let los_min = $result[3]
      end
      let glitches = glitches + $result[5]
      let bad_measures = bad_measures + $result[7]
      let gaps_run = gaps_run + 1
      if $result[4] = 0
        let lo = gap
        let edge_seen = 1
      else
        let hi = gap
        let threshold_seen = 1
      end
      let run = run + 1
    end

    * A bisection that saw only one side of its decision tested nothing.
    if $case = 5
      let stop_low_backstop = stop_low_backstop + threshold_seen
    else
      let decision_count = decision_count + 1
      if edge_seen + threshold_seen = 2
        let decisions_crossed = decisions_crossed + 1
      end
    end
    let lo_ns = lo*1e9
    let hi_ns = hi*1e9
    echo "$rate MHz case $case: decision between gaps $&lo_ns and $&hi_ns ns"
  end
end

echo "decisions_crossed = $&decisions_crossed"
echo "gaps_run = $&gaps_run"
echo "stop_low_backstops = $&stop_low_backstop"
if decisions_crossed < decision_count
  echo "Error: a bisection did not cross its decision"
  quit 1
end
if stop_low_backstop > 0
  echo "Error: backstop rose after a stop low"
  quit 1
end

* A failed meas keeps the value it had, so each width starts at -1.
if bad_measures > 0
  echo "Error: $&bad_measures pulse widths failed to measure"
  quit 1
end
let min_pulse_pct = worst_pct
let los_min_width_periods = los_min
echo "min_pulse_pct = $&min_pulse_pct"
echo "worst_gap_ns = $&worst_gap_ns"
echo "worst_rate_mhz = $&worst_rate"
echo "worst_case = $&worst_case"
echo "los_min_width_periods = $&los_min_width_periods"
echo "part_pulses = $&glitches"
.endc
.end
