* Lock guard testbench, kit flip-flop setup and hold, guard codes and margins at fref_mhz
.include corner.spice
.include cells.spice

.param period={1e-6/fref_mhz}

Vdd vdd 0 {vdd}

* Characterisation copy. Its c0 clocks twice, at 1 ns and 3 ns, and its c3
* input carries one falling data edge placed by the bisection below.
Vchar_clock char_clock_src 0 pulse({vdd} 0 1n 50p 50p 1n 2n)
Rchar_clock char_clock_src char_clock_in 10
Xchar_clock char_clock_in 0 0 vdd vdd char_clk sky130_fd_sc_hd__inv_2
Vchar_data char_data_src 0 pwl(0 0 2.9n 0 2.95n {vdd})
Rchar_data char_data_src char_data_in 10
Xchar_data char_data_in 0 0 vdd vdd char_d sky130_fd_sc_hd__inv_2
Xchar char_clk 0 0 char_d 0 0 char_q1 char_q2 char_q3 char_q5 char_q6 vdd 0 lock_guard

* Taps at kD/8 after c0, each a kit inverter fed through 10 Ohm
Vc0 c0_src 0 pulse({vdd} 0 {period} 50p 50p {period/2-50p} {period})
Vc1 c1_src 0 pulse({vdd} 0 {period*9/8} 50p 50p {period/2-50p} {period})
Vc2 c2_src 0 pulse({vdd} 0 {period*10/8} 50p 50p {period/2-50p} {period})
Vc3 c3_src 0 pulse({vdd} 0 {period*11/8} 50p 50p {period/2-50p} {period})
Vc5 c5_src 0 pulse({vdd} 0 {period*13/8} 50p 50p {period/2-50p} {period})
Vc6 c6_src 0 pulse({vdd} 0 {period*14/8} 50p 50p {period/2-50p} {period})
Rc0 c0_src c0_in 10
Rc1 c1_src c1_in 10
Rc2 c2_src c2_in 10
Rc3 c3_src c3_in 10
Rc5 c5_src c5_in 10
Rc6 c6_src c6_in 10
Xc0 c0_in 0 0 vdd vdd c0_drive sky130_fd_sc_hd__inv_2
Xc1 c1_in 0 0 vdd vdd c1 sky130_fd_sc_hd__inv_2
Xc2 c2_in 0 0 vdd vdd c2 sky130_fd_sc_hd__inv_2
Xc3 c3_in 0 0 vdd vdd c3_drive sky130_fd_sc_hd__inv_2
Xc5 c5_in 0 0 vdd vdd c5 sky130_fd_sc_hd__inv_2
Xc6 c6_in 0 0 vdd vdd c6 sky130_fd_sc_hd__inv_2
Vc0_sense c0_drive c0 0
Vc3_sense c3_drive c3 0

Xdut c0 c1 c2 c3 c5 c6 q1 q2 q3 q5 q6 vdd 0 lock_guard

* synchroniser inputs as q loads
Xs1 0 q1 0 0 vdd vdd s1 sky130_fd_sc_hd__dfxtp_1
Xs2 0 q2 0 0 vdd vdd s2 sky130_fd_sc_hd__dfxtp_1
Xs3 0 q3 0 0 vdd vdd s3 sky130_fd_sc_hd__dfxtp_1
Xs5 0 q5 0 0 vdd vdd s5 sky130_fd_sc_hd__dfxtp_1
Xs6 0 q6 0 0 vdd vdd s6 sky130_fd_sc_hd__dfxtp_1

.csparam supply={vdd}
.csparam tperiod={period}
.option method=trap
.tran 5p 4n

.control
set width=200
let mid = supply/2

* nominal clock-to-Q, data far from the clock
alter @vchar_data[pwl] = [ 0 0 1.9n 0 1.95n $&supply ]
tran 4p 4n
meas tran clock_edge when v(xchar.sample)=$&mid rise=2
meas tran q_fall when v(char_q3)=$&mid fall=1 td=$&clock_edge
set measured = ( $&clock_edge $&q_fall )
setplot const
let fall_limit = $measured[1] + 1.1*($measured[2] - $measured[1])
alter @vchar_data[pwl] = [ 0 $&supply 1.5n $&supply 1.55n 0 3.9n 0 3.95n $&supply ]
tran 4p 4n
meas tran clock_edge when v(xchar.sample)=$&mid rise=2
meas tran q_rise when v(char_q3)=$&mid rise=1 td=$&clock_edge
set measured = ( $&clock_edge $&q_rise )
setplot const
let rise_limit = $measured[1] + 1.1*($measured[2] - $measured[1])

* setup: c3 falls before the clock, Q must fall within 110% of nominal
let fail = -0.1n
let pass = 0.5n
let setup = 0
let setup_steps = 0
while setup_steps < 10
  let offset = (fail + pass)/2
  let edge = 3n - offset
  let edge_end = edge + 50p
  alter @vchar_data[pwl] = [ 0 0 $&edge 0 $&edge_end $&supply ]
  tran 4p 4n
  meas tran q_late find v(char_q3) at=$&fall_limit
  meas tran q_end find v(char_q3) at=3.95n
  meas tran clock_edge when v(xchar.sample)=$&mid rise=2
  meas tran data_edge when v(char_d)=$&mid fall=1
  set measured = ( $&q_late $&q_end $&clock_edge $&data_edge )
  setplot const
  if $measured[1] lt $&mid
    if $measured[2] lt $&mid
      let pass = offset
      let setup = $measured[3] - $measured[4]
    else
      let fail = offset
    end
  else
    let fail = offset
  end
  let setup_steps = setup_steps + 1
end

* hold: c5 falls after the clock, Q must rise within 110% of nominal
let fail = -0.4n
let pass = 0.3n
let hold = 0
let hold_steps = 0
while hold_steps < 10
  let offset = (fail + pass)/2
  let edge = 3n + offset
  let edge_end = edge + 50p
  alter @vchar_data[pwl] = [ 0 $&supply 1.5n $&supply 1.55n 0 $&edge 0 $&edge_end $&supply ]
  tran 4p 4n
  meas tran q_late find v(char_q3) at=$&rise_limit
  meas tran q_end find v(char_q3) at=3.95n
  meas tran clock_edge when v(xchar.sample)=$&mid rise=2
  meas tran data_edge when v(char_d)=$&mid fall=1
  set measured = ( $&q_late $&q_end $&clock_edge $&data_edge )
  setplot const
  if $measured[1] gt $&mid
    if $measured[2] gt $&mid
      let pass = offset
      let hold = $measured[4] - $measured[3]
    else
      let fail = offset
    end
  else
    let fail = offset
  end
  let hold_steps = hold_steps + 1
end

* guard codes for line delays of T, 0.7T and 1.5T
let t = tperiod
let half = t/2 - 50p
let stop = 14*t
let read = stop - 0.1n
let step = t/200
let early = 10*t
let delays = vector(3)
let delays[0] = 1
let delays[1] = 0.7
let delays[2] = 1.5
let codes = vector(3)

* The kit inverters rise and fall at different speeds, so the source pulses
* are widened until c1 is high for exactly half a period, as a tap is in lock.
tran $&step $&stop
meas tran c1_rise when v(c1)=$&mid rise=1 td=$&early
meas tran c1_fall when v(c1)=$&mid fall=1 td=$&c1_rise
set measured = ( $&c1_rise $&c1_fall )
setplot const
let half = half + t/2 - ($measured[2] - $measured[1])
alter @vc0[pulse] = [ $&supply 0 $&t 50p 50p $&half $&t ]

let i = 0
while i < 3
  let d = delays[i]*t
  let start1 = t + d/8
  let start2 = t + 2*d/8
  let start3 = t + 3*d/8
  let start5 = t + 5*d/8
  let start6 = t + 6*d/8
  alter @vc1[pulse] = [ $&supply 0 $&start1 50p 50p $&half $&t ]
  alter @vc2[pulse] = [ $&supply 0 $&start2 50p 50p $&half $&t ]
  alter @vc3[pulse] = [ $&supply 0 $&start3 50p 50p $&half $&t ]
  alter @vc5[pulse] = [ $&supply 0 $&start5 50p 50p $&half $&t ]
  alter @vc6[pulse] = [ $&supply 0 $&start6 50p 50p $&half $&t ]
  tran $&step $&stop
  meas tran level1 find v(q1) at=$&read
  meas tran level2 find v(q2) at=$&read
  meas tran level3 find v(q3) at=$&read
  meas tran level5 find v(q5) at=$&read
  meas tran level6 find v(q6) at=$&read
  set levels = ( $&level1 $&level2 $&level3 $&level5 $&level6 )
  if i = 0
    * margins on the tenth c0 edge, input charge over one rising edge
    meas tran c0_edge when v(c0)=$&mid rise=1 td=$&early
    meas tran sample_edge when v(xdut.sample)=$&mid rise=1 td=$&early
    let before = c0_edge - t/4
    meas tran c3_fall when v(c3)=$&mid fall=1 td=$&before
    meas tran c5_fall when v(c5)=$&mid fall=1 td=$&c0_edge
    let from = c0_edge - 0.3n
    let to = c0_edge + 0.6n
    meas tran clk_charge integ i(Vc0_sense) from=$&from to=$&to
    meas tran c3_rise when v(c3)=$&mid rise=1 td=$&early
    let from = c3_rise - 0.3n
    let to = c3_rise + 0.6n
    meas tran data_charge integ i(Vc3_sense) from=$&from to=$&to
    set lock = ( $&c0_edge $&sample_edge $&c3_fall $&c5_fall $&clk_charge $&data_charge )
  end
  setplot const
  let code = 100000
  let bit = 10000
  foreach level $levels
    if $level gt $&mid
      let code = code + bit
    end
    let bit = bit/10
  end
  let codes[i] = code
  let i = i + 1
end

* q1 q2 q3 q5 q6 behind a leading 1
let q_code_lock = codes[0]
let q_code_short = codes[1]
let q_code_long = codes[2]
let setup_ps = setup*1e12
let hold_ps = hold*1e12
let buffer_target_ps = (setup - hold)/2*1e12
let buffer_delay_ps = ($lock[2] - $lock[1])*1e12
let c3_setup_margin_ps = ($lock[2] - $lock[3] - setup)*1e12
let c5_hold_margin_ps = ($lock[4] - $lock[2] - hold)*1e12
let clk_input_ff = $lock[5]/supply*1e15
let data_input_ff = $lock[6]/supply*1e15
print setup_ps hold_ps setup_steps hold_steps buffer_target_ps buffer_delay_ps
echo "q_code_lock = $&q_code_lock"
echo "q_code_short = $&q_code_short"
echo "q_code_long = $&q_code_long"
print c3_setup_margin_ps c5_hold_margin_ps clk_input_ff data_input_ff
.endc
.end
