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

* stage 0 inputs, seven more gate ref pins and the divider on refc
Cip ip 0 5f
Cin in 0 5f
Crefc refc 0 43f

* tap 1 stand-in, the reference T/8 later through its own driver
Vtap_first tap_first 0 pulse(0 {vdd} 1.5n 50p 50p 1.95n 4n 6)
Vtap_back tap_source tap_first pulse(0 {vdd} 32n 50p 50p 1.95n 4n 6)
Rtap tap_source tap_in 50
Xtap1 tap_in 0 0 vdd vdd tap_mid sky130_fd_sc_hd__inv_2
Xtap2 tap_mid 0 0 vdd vdd tap sky130_fd_sc_hd__inv_2

* enables through 1 kOhm
Ven_tap en_tap_source 0 dc 0
Ven_ref en_ref_source 0 dc {vdd}
Ren_tap en_tap_source en_tap 1k
Ren_ref en_ref_source en_ref 1k

IBIAS vdd ibias 10u
Xdetector refc ibias los vdd 0 missing_edge_detector

* eight more clear inputs, pump freeze, logic reset and their wiring on los
Clos los 0 60f

Xgate tap refc en_tap en_ref los gate vdd 0 output_gate
Xbuffer gate out vdd 0 output_buffer
Cout out 0 100f

.option method=trap
.tran 20p 70n

.control
set width=200
let worst_pct = 1000
let worst_gap_ns = 0
let worst_case = 0
let los_min = 1000
let gaps_run = 0
let glitches = 0
set rates = ( 250 400 )
save out los

* Each rate runs a coarse sweep of the gap (last rising edge to the returning
* one, at the source), then a bisection for the smallest gap at which los
* rises, counted in steps.
let case_number = 0
foreach rate $rates
  foreach mode 1 2
    let case_number = case_number + 1
    let t = 1e-6/$rate
    let half = t/2 - 50p
    let eighth = t/8
    let first_edge = 1n
    let last_edge = first_edge + 5*t
    if $rate = 250
      let coarse = 33
      let spacing = 50p
    else
      let coarse = 17
      let spacing = 100p
    end
    let start_gap = 10n
    let bisections = 5
    let lo = 0
    let hi = 0
    if $mode = 1
      set name = bypass
      alter ven_tap dc = 0
      alter ven_ref dc = 1.8
    else
      set name = locked
      alter ven_tap dc = 1.8
      alter ven_ref dc = 0
    end
    let tap_first = first_edge + eighth
    alter @vref_first[pulse] = [ 0 1.8 $&first_edge 50p 50p $&half $&t 6 ]
    alter @vtap_first[pulse] = [ 0 1.8 $&tap_first 50p 50p $&half $&t 6 ]

    let run = 0
    while run < coarse + bisections
      if run < coarse
        let gap = start_gap + run*spacing
      else
        let gap = (lo + hi)/2
      end
      let back = last_edge + gap
      let tap_back = back + eighth
      let stop = back + 6*t + 1n
      let step = t/200
      let window = last_edge + 2n
      alter @vref_back[pulse] = [ 0 1.8 $&back 50p 50p $&half $&t 6 ]
      alter @vtap_back[pulse] = [ 0 1.8 $&tap_back 50p 50p $&half $&t 6 ]
      tran $&step $&stop 0 $&step

      * every whole high pulse and low gap at the buffer output
      let high = v(out) gt 0.9
      let points = length(high)
      let rises = floor(mean(high[1,points-1] gt high[0,points-2])*(points-1) + 0.5)
      let falls = floor(mean(high[1,points-1] lt high[0,points-2])*(points-1) + 0.5)

      * part pulses: crossings of 0.3 V or 1.5 V that never reach 0.9 V
      let above = v(out) gt 0.3
      let partial = floor(mean(above[1,points-1] gt above[0,points-2])*(points-1) + 0.5) - rises
      let below = v(out) lt 1.5
      let partial = partial + floor(mean(below[1,points-1] gt below[0,points-2])*(points-1) + 0.5) - falls
      let shortest = 1
      let k = 1
      while k <= rises
        if k <= falls
          meas tran width trig v(out) val=0.9 rise=$&k targ v(out) val=0.9 fall=$&k
          if width/t < shortest
            let shortest = width/t
          end
        end
        if k < rises
          let next = k + 1
          meas tran space trig v(out) val=0.9 fall=$&k targ v(out) val=0.9 rise=$&next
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
      if los_peak > 0.9
        let los_rose = 1
        meas tran los_up when v(los)=0.9 rise=1 from=$&window
        meas tran los_down when v(los)=0.9 fall=1 from=$&los_up
        let los_width = (los_down - los_up)/t
      else
        if los_peak > 0.3
          let los_rose = 1
          let los_width = 0
        end
      end
      set result = ( $&gap $&shortest $&los_width $&los_rose $&partial )
      setplot const
      destroy all

      let gap = $result[1]
      let pct = 100*$result[2]
      let gap_ns = gap*1e9
      echo "case $&case_number $name $rate MHz gap $&gap_ns ns: shortest output pulse $&pct %, los $result[3] periods, part pulses $result[5]"
      if pct < worst_pct
        let worst_pct = pct
        let worst_gap_ns = gap_ns
        let worst_case = case_number
      end
      if $result[3] < los_min
        let los_min = $result[3]
      end
      let glitches = glitches + $result[5]
      if run < coarse
        if $result[4] = 0
          let lo = gap
        else
          if hi = 0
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
    end
    let decision_ns = hi*1e9
    echo "case $&case_number $name $rate MHz: los rises from gap $&decision_ns ns"
  end
end

let min_pulse_pct = worst_pct
let los_min_width_periods = los_min
echo "min_pulse_pct = $&min_pulse_pct"
echo "worst_gap_ns = $&worst_gap_ns"
echo "worst_case = $&worst_case"
echo "los_min_width_periods = $&los_min_width_periods"
echo "part_pulses = $&glitches"
echo "gaps_run = $&gaps_run"
.endc
.end
