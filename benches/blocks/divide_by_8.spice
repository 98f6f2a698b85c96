* Divide-by-eight testbench, 400, 500 and 250 MHz, start from several power-up states
.include corner.spice
.include cells.spice

.param period={1e-6/fref_mhz}

Vdd vdd 0 {vdd}
Vdiv vdiv 0 {vdd}

* reference-receiver-like clock driver for every copy
Vclk src 0 pulse(0 {vdd} {period/2} 50p 50p {period/2-50p} {period})
Rsrc src drive0 50
Xdrive1 drive0 0 0 vdd vdd drive1 sky130_fd_sc_hd__inv_2
Xdrive2 drive1 0 0 vdd vdd clk sky130_fd_sc_hd__inv_2
Xdrive3 drive1 0 0 vdd vdd clk_start sky130_fd_sc_hd__inv_4

* measured copy on its own supply
Xdut clk q vdiv 0 divide_by_8
Xqload q 0 0 vdd vdd qload sky130_fd_sc_hd__inv_1

* copies started from other states
Xhigh clk_start q_high vdd 0 divide_by_8
Xmid clk_start q_mid vdd 0 divide_by_8
Xodd clk_start q_odd vdd 0 divide_by_8
Xeven clk_start q_even vdd 0 divide_by_8
.ic v(xhigh.q1)=1.8 v(xhigh.q1n)=0 v(xhigh.q2)=1.8 v(xhigh.q2n)=0 v(xhigh.q3)=1.8 v(xhigh.q3n)=0
.ic v(xmid.q1)=0.9 v(xmid.q1n)=0.9 v(xmid.q2)=0.9 v(xmid.q2n)=0.9 v(xmid.q3)=0.9 v(xmid.q3n)=0.9
.ic v(xodd.q1)=1.8 v(xodd.q1n)=0 v(xodd.q2)=0 v(xodd.q2n)=1.8 v(xodd.q3)=1.8 v(xodd.q3n)=0
.ic v(xeven.q1)=0 v(xeven.q1n)=1.8 v(xeven.q2)=1.8 v(xeven.q2n)=0 v(xeven.q3)=0 v(xeven.q3n)=1.8

.option method=trap
.tran {period/200} {64*period} uic

.control
let rates = vector(3)
let rates[0] = 400
let rates[1] = 500
let rates[2] = 250
let i = 0
while i < 3
  let mhz = rates[i]
  let t = 1e-6/mhz
  let half = t/2
  let high = t/2 - 50p
  let step = t/200
  let stop = 64*t
  alter @vclk[pulse] = [ 0 1.8 $&half 50p 50p $&high $&t ]
  tran $&step $&stop uic

  * two whole output cycles after the first three
  meas tran q_start when v(q)=0.9 rise=4
  meas tran q_end when v(q)=0.9 rise=6
  meas tran q_fall when v(q)=0.9 fall=1 td=$&q_start
  meas tran div_current avg i(Vdiv) from=$&q_start to=$&q_end
  meas tran supply avg v(vdiv) from=$&q_start to=$&q_end
  set measured = ( $&q_start $&q_end $&q_fall $&div_current $&supply )

  * every copy divides by eight once started
  set periods = ( )
  foreach copy q_high q_mid q_odd q_even
    meas tran copy_start when v($copy)=0.9 rise=4
    meas tran copy_end when v($copy)=0.9 rise=6
    set periods = ( $periods $&copy_start $&copy_end )
  end
  setplot const

  let out_mhz = 2e-6/($measured[2] - $measured[1])
  let duty_pct = 100*($measured[3] - $measured[1])/(($measured[2] - $measured[1])/2)
  let power_mw = -$measured[4]*$measured[5]*1e3
  let started = 0
  let k = 1
  while k < 8
    let next = k + 1
    let ratio = 2*t/($periods[$&next] - $periods[$&k])
    if abs(ratio - 0.125) lt 0.001
      let started = started + 1
    end
    let k = k + 2
  end
  echo "out_mhz_at_$&mhz = $&out_mhz"
  echo "duty_pct_at_$&mhz = $&duty_pct"
  echo "power_mw_at_$&mhz = $&power_mw"
  echo "started_copies_at_$&mhz = $&started"
  let i = i + 1
end
.endc
.end
