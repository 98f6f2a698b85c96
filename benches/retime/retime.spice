Retime bench: a data edge bisected onto the falling clock edge of the regenerative flip-flop at 500 MHz
.include header.spice
.include cells.spice

.param period=2n
.param data_start=1.0n

Vdd vdd 0 {vdd}

* Clock through 50 Ohm and two kit inverters, as a tap receiver output. Its
* first falling edge, at 1.5 ns from the source, is the one that is timed.
Vclk clk_source 0 pulse(0 {vdd} 0.5n 50p 50p {period/2-50p} {period})
Rclk clk_source clk_in 50
Xclk1 clk_in 0 0 vdd vdd clk_mid sky130_fd_sc_hd__inv_2
Xclk2 clk_mid 0 0 vdd vdd clk sky130_fd_sc_hd__inv_2

* data and clear as logic outputs, 1 kOhm and 100 ps edges, cleared for the
* first 0.3 ns so that every run starts from q low
Vdata data_source 0 pulse(0 {vdd} {data_start} 100p 100p 10n 20n)
Rdata data_source d 1k
Vclear clear_source 0 pwl(0 0 0.3n 0 0.4n {vdd})
Rclear clear_source reset_b 1k

* the flip-flop and its next stage on the same clock
Xfirst d clk reset_b q vdd 0 regenerative_flop
Xsecond q clk reset_b q2 vdd 0 regenerative_flop
Cd d 0 2f
Cclk clk 0 2f

.option method=trap

.control
set width=200
save clk d q

* Loop state lives in the const plot, which keeps full precision across runs.
setplot const
let supply = @vdd[dc]
let mid = supply/2
let edge = 1.5n
let stop = 3.4n
let bisections = 19
let early_limit = edge - 400p
let late_limit = edge + 100p
compose distances values 10p 3.16p 1p 316f 100f 31.6f 10f 3.16f

* A metastable node needs steps of a few ps. At tt, reltol 1e-5 gave the
* same tau within 1% at twice the CPU, so the deck stays at 1e-4.
option reltol=1e-4 abstol=1e-13 vntol=1e-7 chgtol=1e-16

* nominal clock to output with the data 500 ps ahead
let at = edge - 500p
alter @vdata[pulse] = [ 0 $&supply $&at 100p 100p 10n 20n ]
tran 1p $&stop 0 2p
meas tran clock_fall when v(clk)=$&mid fall=1
meas tran q_rise when v(q)=$&mid rise=1 from=$&edge
setplot const
let nominal = tran1.q_rise - tran1.clock_fall
destroy tran1
echo "retime nominal $&nominal"

* bisection of the data source's delay
let lo = early_limit
let hi = late_limit
let run = 1
while run <= bisections
  let at = (lo + hi)/2
  alter @vdata[pulse] = [ 0 $&supply $&at 100p 100p 10n 20n ]
  tran 1p $&stop 0 2p
  meas tran q_peak max v(q) from=$&edge to=$&stop
  setplot const
  let captured = tran1.q_peak gt mid
  destroy tran1
  echo "retime bisection $&run captured $&captured"
  if captured = 1
    let lo = at
  else
    let hi = at
  end
  let run = run + 1
end
let balance = (lo + hi)/2

* data ahead of the balance point by each distance
let point = 0
while point < length(distances)
  let distance = distances[point]
  let at = balance - distance
  alter @vdata[pulse] = [ 0 $&supply $&at 100p 100p 10n 20n ]
  tran 1p $&stop 0 2p
  meas tran clock_fall when v(clk)=$&mid fall=1
  meas tran data_rise when v(d)=$&mid rise=1
  meas tran q_peak max v(q) from=$&edge to=$&stop
  let q_at = 0
  if q_peak > mid
    meas tran q_rise when v(q)=$&mid rise=1 from=$&edge
    let q_at = q_rise
  end
  setplot const
  let captured = tran1.q_peak gt mid
  let delay = tran1.q_at - tran1.clock_fall
  let setup = tran1.clock_fall - tran1.data_rise
  destroy tran1
  echo "retime point $&distance captured $&captured delay $&delay setup $&setup"
  let point = point + 1
end
.endc
.end
