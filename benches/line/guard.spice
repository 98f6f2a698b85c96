Bietap line bench: lock guard window, taps placed at kD/8 after c0
.include header.spice
.include cells.spice
.include guard_params.spice

Vdd vdd 0 {vdd}

* Each input is a kit inverter fed through 10 ohm, so the guard sees real edges.
* A source pulse falls where its tap rises, and high sets the tap's high time.
Vc0 c0_src 0 pulse({vdd} 0 {period} 50p 50p {high} {period})
Vc1 c1_src 0 pulse({vdd} 0 {period*(1+dfrac/8)} 50p 50p {high} {period})
Vc2 c2_src 0 pulse({vdd} 0 {period*(1+2*dfrac/8)} 50p 50p {high} {period})
Vc3 c3_src 0 pulse({vdd} 0 {period*(1+3*dfrac/8)} 50p 50p {high} {period})
Vc5 c5_src 0 pulse({vdd} 0 {period*(1+5*dfrac/8)} 50p 50p {high} {period})
Vc6 c6_src 0 pulse({vdd} 0 {period*(1+6*dfrac/8)} 50p 50p {high} {period})
Rc0 c0_src c0_in 10
Rc1 c1_src c1_in 10
Rc2 c2_src c2_in 10
Rc3 c3_src c3_in 10
Rc5 c5_src c5_in 10
Rc6 c6_src c6_in 10
Xc0 c0_in 0 0 vdd vdd c0 sky130_fd_sc_hd__inv_2
Xc1 c1_in 0 0 vdd vdd c1 sky130_fd_sc_hd__inv_2
Xc2 c2_in 0 0 vdd vdd c2 sky130_fd_sc_hd__inv_2
Xc3 c3_in 0 0 vdd vdd c3 sky130_fd_sc_hd__inv_2
Xc5 c5_in 0 0 vdd vdd c5 sky130_fd_sc_hd__inv_2
Xc6 c6_in 0 0 vdd vdd c6 sky130_fd_sc_hd__inv_2

* The q outputs carry no synchroniser load, which would not move the sampling instant.
xguard c0 c1 c2 c3 c5 c6 q1 q2 q3 q5 q6 vdd 0 lock_guard

.option method=trap
.end
