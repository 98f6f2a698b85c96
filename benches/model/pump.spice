Bietap model bench: pump currents over vctrl, each pump fed by its bias generator
.include header.spice
.include cells.spice
.include parts.spice
.include pump_stimulus.spice

vsupply vdd 0 {vdd}
vhigh high 0 {vdd}
rhigh high logic_high 1k
rlow 0 logic_low 1k

* vctrl held by one source, each pump's current read through its own meter
vsweep vc 0 0
vup_meter vc vctrl_up 0
vdn_meter vc vctrl_dn 0
xup logic_high logic_low logic_low logic_high logic_low vctrl_up vdd 0 pump_part
xdn logic_low logic_high logic_high logic_low logic_low vctrl_dn vdd 0 pump_part

.save i(vup_meter) i(vdn_meter)
.control
set wr_singlescale
set wr_vecnames
option numdgt=10
run
wrdata pump.data i(vup_meter) i(vdn_meter)
.endc
.end
