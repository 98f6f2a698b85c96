Reference returning across the detector timeout: detector, a bypass and a locked output gate with their buffers
.include corner.spice
.include cells.spice

Vdd vdd 0 {vdd}

* Reference through 50 ohm with 50 ps edges. Three cycles, a stop low, then
* four cycles again. The two trains sit in series, so the control loop moves
* the return by altering the second one alone.
Vref_first ref_first 0 pulse(0 {vdd} 0.5n 50p 50p 1.2n 2.5n 3)
Vref_back ref_source ref_first pulse(0 {vdd} 30n 50p 50p 1.2n 2.5n 4)
Rref ref_source ref 50
Xreceiver ref refc ip in vdd 0 reference_receiver

* stage 0 inputs, six more gate ref pins (3.6 fF each) and the divider on refc
Cip ip 0 5f
Cin in 0 5f
Crefc refc 0 24.4f

* Tap 1 stand-in. In the core c1 trails refc by stage 0 (T/8) and a tap
* receiver (453 ps) at least, so the source runs T/8 + 0.58 ns behind the
* reference, and the inverter pair here is about 150 ps quicker than refc.
Vtap_first tap_first 0 pulse(0 {vdd} 1.39n 50p 50p 1.2n 2.5n 3)
Vtap_back tap_source tap_first pulse(0 {vdd} 30.89n 50p 50p 1.2n 2.5n 4)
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
Xdetector refc ibias vout_high los vdd 0 missing_edge_detector

* six more clear inputs (4.48 fF each), pump freeze, logic reset and wiring on los
Clos los 0 51f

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
let supply = @vdd[dc]
let half_supply = supply/2
let near_top = supply - 0.3
let worst_pct = 1000
let worst_gap_ns = 0
let worst_rate = 0
let los_min = 1000
let gaps_run = 0
let clear_lead_min = 1e6
let glitches = 0
let rates_crossed = 0
let rate_count = 0
set rates = ( 250 400 500 )
set sides = ( bypass locked )
save out_bypass out_locked los refc tap xbypass.reset_b xlocked.reset_b xbypass.ref_late xdetector.expired

* From the operating point los is set and falls on the third edge, which
* opens both gates before the stop. The returning edge is the fourth. After
* a timeout los falls on the third returning edge, or the fourth when the
* arbiter was slow, so four cycles return.
let cycles = 3
let returning = cycles + 1
let tap_offset = 0.58n
let late_gap = 20n
let window_early = 80p
let window_late = 20p
let bisections = 5
let back_cycles = 4
foreach rate $rates
  let rate_count = rate_count + 1
  let t = 1e-6/$rate
  let half = t/2 - 50p
  let eighth = t/8
  let first_edge = 0.5n
  let last_edge = first_edge + (cycles - 1)*t
  * At 400 MHz a step of t/100 kept pulse widths within 0.5 ps of a run at
  * t/200. It is held at 25 ps or more at 500 MHz.
  let step = t/100
  if step < 25p
    let step = 25p
  end
  let window = last_edge + 2n
  let tap_first = first_edge + eighth + tap_offset
  alter @vref_first[pulse] = [ 0 $&supply $&first_edge 50p 50p $&half $&t $&cycles ]
  alter @vtap_first[pulse] = [ 0 $&supply $&tap_first 50p 50p $&half $&t $&cycles ]

  * The first run returns 20 ns late, after any timeout, and times expired
  * and the returning edge at refc. The gap (last rising edge to the
  * returning one, at the source) is then bisected from 80 ps before to
  * 20 ps after the gap that brings that edge to refc as expired rises.
  let lo = 0
  let hi = 0
  let expiry_gap = 0
  let run = 0
  while run <= bisections
    if run = 0
      let gap = late_gap
    else
      let gap = (lo + hi)/2
    end
    let back = last_edge + gap
    let tap_back = back + eighth + tap_offset
    let stop = back + (back_cycles - 0.5)*t + 2n
    alter @vref_back[pulse] = [ 0 $&supply $&back 50p 50p $&half $&t $&back_cycles ]
    alter @vtap_back[pulse] = [ 0 $&supply $&tap_back 50p 50p $&half $&t $&back_cycles ]
    tran $&step $&stop 0 $&step

    * every whole high pulse and low gap at both buffer outputs, and part
    * pulses, rises past 0.3 V that never come within 0.3 V of vdd
    let shortest = 1
    let partial = 0
    foreach side $sides
      let high = v(out_$side) gt half_supply
      let points = length(high)
      let rises = floor(mean(high[1,points-1] gt high[0,points-2])*(points-1) + 0.5)
      let falls = floor(mean(high[1,points-1] lt high[0,points-2])*(points-1) + 0.5)
      let above = v(out_$side) gt 0.3
      let full = v(out_$side) gt near_top
      let partial = partial + floor(mean(above[1,points-1] gt above[0,points-2])*(points-1) + 0.5)
      let partial = partial - floor(mean(full[1,points-1] gt full[0,points-2])*(points-1) + 0.5)
      let k = 1
      while k <= rises
        if k <= falls
          meas tran width trig v(out_$side) val=$&half_supply rise=$&k targ v(out_$side) val=$&half_supply fall=$&k
          if width/t < shortest
            let shortest = width/t
          end
        end
        if k < rises
          let next = k + 1
          meas tran space trig v(out_$side) val=$&half_supply fall=$&k targ v(out_$side) val=$&half_supply rise=$&next
          if space/t < shortest
            let shortest = space/t
          end
        end
        let k = k + 1
      end
    end

    * expired and los after the stop, timed at vdd/2, and the lead of each
    * gate's clear over the returning edge at its NAND
    meas tran expired_peak max v(xdetector.expired) from=$&window to=$&stop
    let expiry_at = 0
    if expired_peak > half_supply
      meas tran expired_up when v(xdetector.expired)=$&half_supply rise=1 from=$&window
      meas tran refc_back when v(refc)=$&half_supply rise=$&returning
      let expiry_at = expired_up - last_edge - (refc_back - back)
    end
    meas tran los_peak max v(los) from=$&window to=$&stop
    let los_width = 1000
    let los_rose = 0
    let clear_lead = 1
    if los_peak > half_supply
      let los_rose = 1
      meas tran los_up when v(los)=$&half_supply rise=1 from=$&window
      meas tran los_down when v(los)=$&half_supply fall=1 from=$&los_up
      let los_width = (los_down - los_up)/t
      meas tran bypass_cleared when v(xbypass.reset_b)=$&half_supply fall=1 from=$&window
      meas tran bypass_returned when v(xbypass.ref_late)=$&half_supply rise=$&returning
      meas tran locked_cleared when v(xlocked.reset_b)=$&half_supply fall=1 from=$&window
      meas tran locked_returned when v(tap)=$&half_supply rise=$&returning
      let clear_lead = bypass_returned - bypass_cleared
      if locked_returned - locked_cleared < clear_lead
        let clear_lead = locked_returned - locked_cleared
      end
    else
      if los_peak > 0.3
        let los_rose = 1
        let los_width = 0
      end
    end
    set result = ( $&gap $&shortest $&los_width $&los_rose $&partial $&clear_lead $&expiry_at )
    setplot const
    destroy all

    let gap = $result[1]
    let pct = 100*$result[2]
    let gap_ns = gap*1e9
    let lead_ps = 1e12*$result[6]
    echo "$rate MHz gap $&gap_ns ns: shortest output pulse $&pct %, los $result[3] periods, part pulses $result[5], clear leads the edge by $&lead_ps ps"
    if lead_ps < clear_lead_min
      let clear_lead_min = lead_ps
    end
    if pct < worst_pct
      let worst_pct = pct
      let worst_gap_ns = gap_ns
      let worst_rate = $rate
    end
    if $result[3] < los_min
      let los_min = $result[3]
    end
    let glitches = glitches + $result[5]
    let gaps_run = gaps_run + 1

    * The late run must see the timeout, since the window is placed from it.
    if run = 0
      let expiry_gap = $result[7]
      if expiry_gap = 0
        echo "Error: expired did not rise within 20 ns of the last edge at $rate MHz"
        quit 1
      end
      let expired_ns = expiry_gap*1e9
      echo "$rate MHz: expired rises as a returning edge reaches refc at gap $&expired_ns ns"
      let lo = expiry_gap - window_early
      let hi = expiry_gap + window_late
      let edge_seen = 0
      let timeout_seen = 0
    else
      if $result[4] = 0
        let lo = gap
        let edge_seen = 1
      else
        let hi = gap
        let timeout_seen = 1
      end
    end
    let run = run + 1
  end

  * A rate whose bisection saw only one side of the decision tested nothing.
  if edge_seen + timeout_seen = 2
    let rates_crossed = rates_crossed + 1
  end
  let lo_ns = lo*1e9
  let hi_ns = hi*1e9
  echo "$rate MHz: los low up to gap $&lo_ns ns and set from gap $&hi_ns ns"
end

echo "rates_crossed = $&rates_crossed"
echo "gaps_run = $&gaps_run"
if rates_crossed < rate_count
  echo "Error: the bisection did not cross the los decision at every rate"
  quit 1
end
let min_pulse_pct = worst_pct
let los_min_width_periods = los_min
echo "min_pulse_pct = $&min_pulse_pct"
echo "worst_gap_ns = $&worst_gap_ns"
echo "worst_rate_mhz = $&worst_rate"
echo "los_min_width_periods = $&los_min_width_periods"
echo "part_pulses = $&glitches"
echo "clear_lead_ps = $&clear_lead_min"
.endc
.end
