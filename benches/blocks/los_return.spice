Reference returning across the detector timeout: detector, one output gate and buffer, bypass and locked
.include corner.spice
.include cells.spice

Vdd vdd 0 {vdd}

* Reference through 50 ohm with 50 ps edges. Six cycles, a stop low, then six
* cycles again. The two trains sit in series, so the control loop moves the
* return by altering the second one alone.
Vref_first ref_first 0 pulse(0 {vdd} 1n 50p 50p 1.95n 4n 6)
Vref_back ref_source ref_first pulse(0 {vdd} 31.5n 50p 50p 1.95n 4n 6)
Rref ref_source ref 50
Xreceiver ref refc ip in vdd 0 reference_receiver

* stage 0 inputs, seven more gate ref pins (3.6 fF each) and the divider on refc
Cip ip 0 5f
Cin in 0 5f
Crefc refc 0 28f

* Tap 1 stand-in. In the core c1 trails refc by stage 0 (T/8) and a tap
* receiver (453 ps) at least, so the source runs T/8 + 0.58 ns behind the
* reference, and the inverter pair here is about 150 ps quicker than refc.
Vtap_first tap_first 0 pulse(0 {vdd} 2.1n 50p 50p 1.95n 4n 6)
Vtap_back tap_source tap_first pulse(0 {vdd} 32.6n 50p 50p 1.95n 4n 6)
Rtap tap_source tap_in 50
Xtap1 tap_in 0 0 vdd vdd tap_mid sky130_fd_sc_hd__inv_2
Xtap2 tap_mid 0 0 vdd vdd tap sky130_fd_sc_hd__inv_2

* enables through 1 kOhm
Ven_tap en_tap_source 0 dc 0
Ven_ref en_ref_source 0 dc {vdd}
Ren_tap en_tap_source en_tap 1k
Ren_ref en_ref_source en_ref 1k

* timer current and trip point from the bias generator, its unused outputs
* ending in diodes
XBIAS ibias_cp ibias_amp ibias vmon vout_low vin_low vmid vin_high vout_high vdd 0 bias_generator
XTCP ibias_cp ibias_cp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTAMP ibias_amp ibias_amp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTMON vmon vmon 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdetector refc ibias vout_high los vdd 0 missing_edge_detector

* eight more clear inputs, pump freeze, logic reset and their wiring on los
Clos los 0 60f

Xgate tap refc en_tap en_ref los gate vdd 0 output_gate
Xbuffer gate out vdd 0 output_buffer
Cout out 0 100f

.option method=trap
.tran 20p 70n

.control
set width=200
let supply = @vdd[dc]
let half_supply = supply/2
let near_top = supply - 0.3
let worst_pct = 1000
let worst_gap_ns = 0
let worst_case = 0
let los_min = 1000
let gaps_run = 0
let clear_lead_min = 1e6
let glitches = 0
let cases_crossed = 0
set rates = ( 250 400 )
save out los refc tap xgate.reset_b xgate.ref_late

* Each case first runs with no return to find when los rises after the last
* edge, then sweeps the gap (last rising edge to the returning one, at the
* source) from 0.9 ns before that time to 0.7 ns after it, then bisects for
* the smallest gap at which los rises. Every loop is counted.
let case_number = 0
let tap_offset = 0.58n
foreach rate $rates
  foreach mode 1 2
    let case_number = case_number + 1
    let t = 1e-6/$rate
    let half = t/2 - 50p
    let eighth = t/8
    let first_edge = 1n
    let last_edge = first_edge + 5*t
    let step = t/200
    let window = last_edge + 2n
    if $rate = 250
      let coarse = 33
      let spacing = 50p
    else
      let coarse = 17
      let spacing = 100p
    end
    let bisections = 5
    let lo = 0
    let hi = 0
    if $mode = 1
      set name = bypass
      alter ven_tap dc = 0
      alter ven_ref dc = $&supply
    else
      set name = locked
      alter ven_tap dc = $&supply
      alter ven_ref dc = 0
    end
    let tap_first = first_edge + eighth + tap_offset
    alter @vref_first[pulse] = [ 0 $&supply $&first_edge 50p 50p $&half $&t 6 ]
    alter @vtap_first[pulse] = [ 0 $&supply $&tap_first 50p 50p $&half $&t 6 ]

    * no return
    let probe_stop = last_edge + 30n
    alter @vref_back[pulse] = [ 0 $&supply 1 50p 50p $&half $&t 6 ]
    alter @vtap_back[pulse] = [ 0 $&supply 1 50p 50p $&half $&t 6 ]
    tran $&step $&probe_stop 0 $&step
    meas tran lead trig v(refc) val=$&half_supply rise=2 targ v(tap) val=$&half_supply rise=2
    meas tran probe_peak max v(los) from=$&window to=$&probe_stop
    let lead_ps = floor(lead*1e12 + 0.5)
    set lead_text = "$&lead_ps"
    let los_after = 0
    if probe_peak > half_supply
      meas tran probe_up when v(los)=$&half_supply rise=1 from=$&window
      let los_after = probe_up - last_edge
    end
    set probe_text = "$&los_after"
    setplot const
    destroy all
    let los_after = $probe_text
    let los_after_ns = los_after*1e9
    echo "case $&case_number $name $rate MHz: with no return los rises $&los_after_ns ns after the last edge"

    * A start rounded to 10 ps keeps the gaps readable in the log.
    let start_gap = 10p*floor((los_after - 0.9n)/10p + 0.5)
    let run = 0
    if los_after = 0
      let run = coarse + bisections
    end
    while run < coarse + bisections
      if run < coarse
        let gap = start_gap + run*spacing
      else
        let gap = (lo + hi)/2
      end
      let back = last_edge + gap
      let tap_back = back + eighth + tap_offset
      let stop = back + 6*t + 1n
      alter @vref_back[pulse] = [ 0 $&supply $&back 50p 50p $&half $&t 6 ]
      alter @vtap_back[pulse] = [ 0 $&supply $&tap_back 50p 50p $&half $&t 6 ]
      tran $&step $&stop 0 $&step

      * every whole high pulse and low gap at the buffer output
      let high = v(out) gt half_supply
      let points = length(high)
      let rises = floor(mean(high[1,points-1] gt high[0,points-2])*(points-1) + 0.5)
      let falls = floor(mean(high[1,points-1] lt high[0,points-2])*(points-1) + 0.5)

      * part pulses: rises past 0.3 V that never come within 0.3 V of vdd
      let above = v(out) gt 0.3
      let full = v(out) gt near_top
      let partial = floor(mean(above[1,points-1] gt above[0,points-2])*(points-1) + 0.5)
      let partial = partial - floor(mean(full[1,points-1] gt full[0,points-2])*(points-1) + 0.5)
      let shortest = 1
      let k = 1
      while k <= rises
        if k <= falls
          meas tran width trig v(out) val=$&half_supply rise=$&k targ v(out) val=$&half_supply fall=$&k
          if width/t < shortest
            let shortest = width/t
          end
        end
        if k < rises
          let next = k + 1
          meas tran space trig v(out) val=$&half_supply fall=$&k targ v(out) val=$&half_supply rise=$&next
          if space/t < shortest
            let shortest = space/t
          end
        end
        let k = k + 1
      end

      * los after the stop, timed at vdd/2, and any part pulse below that
      meas tran los_peak max v(los) from=$&window to=$&stop
      let los_width = 1000
      let los_rose = 0
      let clear_lead = 1
      if los_peak > half_supply
        let los_rose = 1
        meas tran los_up when v(los)=$&half_supply rise=1 from=$&window
        meas tran los_down when v(los)=$&half_supply fall=1 from=$&los_up
        let los_width = (los_down - los_up)/t
        meas tran cleared when v(xgate.reset_b)=$&half_supply fall=1 from=$&window
        if $mode = 1
          meas tran returned when v(xgate.ref_late)=$&half_supply rise=7
        else
          meas tran returned when v(tap)=$&half_supply rise=7
        end
        let clear_lead = returned - cleared
      else
        if los_peak > 0.3
          let los_rose = 1
          let los_width = 0
        end
      end
      set result = ( $&gap $&shortest $&los_width $&los_rose $&partial $&clear_lead )
      setplot const
      destroy all

      let gap = $result[1]
      let pct = 100*$result[2]
      let gap_ns = gap*1e9
      let lead_ps = 1e12*$result[6]
      echo "case $&case_number $name $rate MHz gap $&gap_ns ns: shortest output pulse $&pct %, los $result[3] periods, part pulses $result[5], clear leads the edge by $&lead_ps ps"
      if lead_ps < clear_lead_min
        let clear_lead_min = lead_ps
      end
      if pct < worst_pct
        let worst_pct = pct
        let worst_gap_ns = gap_ns
        let worst_case = case_number
      end
      if $result[3] < los_min
        let los_min = $result[3]
      end
      let glitches = glitches + $result[5]

      * The bisection needs a coarse gap with los low below the first with
      * los set. Without one the decision was never crossed and the case is
      * skipped, since bisecting from zero would only time ordinary edges.
      if run < coarse
        if hi = 0
          if $result[4] = 0
            let lo = gap
          else
            let hi = gap
          end
        end
      else
        if $result[4] = 0
          let lo = gap
        else
          let hi = gap
        end
      end
      let gaps_run = gaps_run + 1
      let run = run + 1
      if run = coarse
        if lo = 0
          let run = coarse + bisections
        end
        if hi = 0
          let run = coarse + bisections
        end
      end
    end
    if lo > 0
      if hi > 0
        let cases_crossed = cases_crossed + 1
      end
    end
    let lo_ns = lo*1e9
    let decision_ns = hi*1e9
    echo "case $&case_number $name $rate MHz: los low up to gap $&lo_ns ns and set from gap $&decision_ns ns, tap leads refc by $lead_text ps"
  end
end

* A case that never crossed the decision tested nothing, so no pulse figure is
* given and the run is made to fail.
echo "cases_crossed = $&cases_crossed"
echo "gaps_run = $&gaps_run"
if cases_crossed < case_number
  echo "Error: the gap sweep did not cross the los decision in every case"
  quit 1
end
let min_pulse_pct = worst_pct
let los_min_width_periods = los_min
echo "min_pulse_pct = $&min_pulse_pct"
echo "worst_gap_ns = $&worst_gap_ns"
echo "worst_case = $&worst_case"
echo "los_min_width_periods = $&los_min_width_periods"
echo "part_pulses = $&glitches"
echo "clear_lead_ps = $&clear_lead_min"
.endc
.end
