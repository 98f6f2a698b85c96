Bietap model bench: guard readings over a sweep of line delay D
.include header.spice
.include cells.spice
.include parts.spice
.include guard_stimulus.spice

vsupply vdd 0 {vdd}

* taps at kD/8 after c0, each source through 10 ohm and a kit inverter
rc0 c0_drive c0_in 10
rc1 c1_drive c1_in 10
rc2 c2_drive c2_in 10
rc3 c3_drive c3_in 10
rc5 c5_drive c5_in 10
rc6 c6_drive c6_in 10
xc0 c0_in 0 0 vdd vdd c0 sky130_fd_sc_hd__inv_2
xc1 c1_in 0 0 vdd vdd c1 sky130_fd_sc_hd__inv_2
xc2 c2_in 0 0 vdd vdd c2 sky130_fd_sc_hd__inv_2
xc3 c3_in 0 0 vdd vdd c3 sky130_fd_sc_hd__inv_2
xc5 c5_in 0 0 vdd vdd c5 sky130_fd_sc_hd__inv_2
xc6 c6_in 0 0 vdd vdd c6 sky130_fd_sc_hd__inv_2

xguard c0 c1 c2 c3 c5 c6 q1 q2 q3 q5 q6 vdd 0 guard_part

* the logic's synchronizer flip-flops as load
xs1 0 q1 0 0 vdd vdd s1 sky130_fd_sc_hd__dfxtp_1
xs2 0 q2 0 0 vdd vdd s2 sky130_fd_sc_hd__dfxtp_1
xs3 0 q3 0 0 vdd vdd s3 sky130_fd_sc_hd__dfxtp_1
xs5 0 q5 0 0 vdd vdd s5 sky130_fd_sc_hd__dfxtp_1
xs6 0 q6 0 0 vdd vdd s6 sky130_fd_sc_hd__dfxtp_1

.option method=trap klu
.save v(c0) v(c1) v(c2) v(c3) v(c5) v(c6) v(q1) v(q2) v(q3) v(q5) v(q6)
.control
set wr_singlescale
set wr_vecnames
option numdgt=10
run
wrdata guard.data v(c0) v(c1) v(c2) v(c3) v(c5) v(c6) v(q1) v(q2) v(q3) v(q5) v(q6)
.endc
.end
