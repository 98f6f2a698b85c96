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

* 500 ps clears while clk is high (2.7 ns) and while it is low (5.8 ns)
Vclear clear_source 0 pwl(0 0 0.3n 0 0.4n {vdd} 2.7n {vdd} 2.8n 0 3.2n 0 3.3n {vdd} 5.8n {vdd} 5.9n 0 6.3n 0 6.4n {vdd})
Rclear clear_source reset_b 1k

Xfirst d clk reset_b q vdd 0 regenerative_flop
Xsecond q clk reset_b q2 vdd 0 regenerative_flop
Cd d 0 2f
Cclk clk 0 2f

.option method=trap

.control
save clk d q reset_b
tran 2p 9.4n
meas tran set_a find v(q) at=2.65n
meas tran cleared_high find v(q) at=3.35n
meas tran set_b find v(q) at=5.75n
meas tran cleared_low find v(q) at=6.45n
meas tran set_c find v(q) at=9.3n
echo "clear set $&set_a cleared $&cleared_high set $&set_b cleared $&cleared_low set $&set_c"
.endc
.end
