Retime bench: asynchronous clear of the regenerative flip-flop in both clock phases
.include header.spice
.include cells.spice

.param period=2n

Vdd vdd 0 {vdd}

* same drivers and load as the retime deck, with d high from the start
Vclk clk_source 0 pulse(0 {vdd} 0.5n 50p 50p {period/2-50p} {period})
Rclk clk_source clk_in 50
Xclk1 clk_in 0 0 vdd vdd clk_mid sky130_fd_sc_hd__inv_2
Xclk2 clk_mid 0 0 vdd vdd clk sky130_fd_sc_hd__inv_2
Vdata data_source 0 pwl(0 0 0.2n 0 0.3n {vdd})
Rdata data_source d 1k

* 1.2 ns clears that start while clk is high (2.7 ns) and while it is low (7.8 ns)
Vclear clear_source 0 pwl(0 0 0.3n 0 0.4n {vdd} 2.7n {vdd} 2.8n 0 3.9n 0 4.0n {vdd} 7.8n {vdd} 7.9n 0 9.0n 0 9.1n {vdd})
Rclear clear_source reset_b 1k

Xfirst d clk reset_b q vdd 0 regenerative_flop
Xsecond q clk reset_b q2 vdd 0 regenerative_flop
Cd d 0 2f
Cclk clk 0 2f

.option method=trap

.control
save clk d q reset_b
tran 2p 11.4n
let mid = @vdd[dc]/2

* q set before each clear, cleared at its end and after its release, and set again
meas tran set_a find v(q) at=2.65n
meas tran cleared_high find v(q) at=3.85n
meas tran after_high find v(q) at=4.3n
meas tran set_b find v(q) at=7.75n
meas tran cleared_low find v(q) at=8.95n
meas tran after_low find v(q) at=9.4n
meas tran set_c find v(q) at=11.3n

* reset_b to q in each phase
meas tran clear_high_start when v(reset_b)=$&mid fall=1 from=2.7n
meas tran clear_high_end when v(q)=$&mid fall=1 from=2.7n
meas tran clear_low_start when v(reset_b)=$&mid fall=1 from=7.8n
meas tran clear_low_end when v(q)=$&mid fall=1 from=7.8n
let high_delay = clear_high_end - clear_high_start
let low_delay = clear_low_end - clear_low_start
echo "clear set $&set_a cleared $&cleared_high $&after_high set $&set_b cleared $&cleared_low $&after_low set $&set_c delay $&high_delay $&low_delay"
.endc
.end
