Bietap model bench: pulse_limit on a lone UP pulse, the pump's charge and the freeze it brings
.include header.spice
.include cells.spice
.include parts.spice
.include limit_stimulus.spice

vsupply vdd 0 {vdd}
vhigh high 0 {vdd}
rhigh high logic_high 1k
rlow 0 logic_low 1k
rup up_drive up 1k
rupb upb_drive upb 1k

* vctrl held at vmid, the pump's current read on its way there
xlimit up upb logic_low logic_high logic_low logic_low long freeze pump_out vdd 0 limit_part
vmeter pump_out vctrl 0
vhold vctrl 0 {0.444*vdd}

.option method=trap klu
.save v(up) v(long) v(freeze) i(vmeter)
.control
set wr_singlescale
set wr_vecnames
option numdgt=10
run
wrdata limit.data v(up) v(long) v(freeze) i(vmeter)
.endc
.end
