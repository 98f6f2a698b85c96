Bietap model bench: detector timeout, backstop, release, divider and output gate delays at 250, 400 and 500 MHz
.include header.spice
.include cells.spice
.include parts.spice
.include drivers.spice
.include los_stimulus.spice

vsupply vdd 0 {vdd}
rref ref_drive ref 50
ren_tap en_tap_drive en_tap 1k
ren_ref en_ref_drive en_ref 1k

* receiver, detector, divider and the first output gate and buffer of the core;
* c1 carries a tap stand-in one nanosecond behind the reference
xtap tap_raw c1 vdd 0 clock_buffer
xlos ref refc ip in los backstop clk_div8 c1 en_tap en_ref ref_b out1 vdd 0 los_part
cout1 out1 0 100f

* stage 0 on ip and in, and the seven other gates: their los pins with the
* freeze gate and the logic's reset on los, and their backstop pins, about
* 3 um of gate width and 2 fF of wire each, and their ref_b pins, 4.6 um of
* gate width and 2 fF of wire each, with the 10 fF route
cip ip 0 5f
cin in 0 5f
clos los 0 50f
cbackstop backstop 0 50f
cref_b ref_b 0 70f

.option method=trap klu
.save v(ref) v(refc) v(c1) v(los) v(backstop) v(xlos.xdetector.expired) v(clk_div8) v(out1)
.control
set wr_singlescale
set wr_vecnames
option numdgt=10
run
wrdata los.data v(ref) v(refc) v(c1) v(los) v(backstop) v(xlos.xdetector.expired) v(clk_div8) v(out1)
.endc
.end
