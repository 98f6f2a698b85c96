Bietap model bench: capacitance on vctrl, and the preset to vmid from 0 V and from vdd
.include header.spice
.include cells.spice
.include parts.spice
.include filter_stimulus.spice

vsupply vdd 0 {vdd}
vhigh high 0 {vdd}
rhigh high logic_high 1k
rlow 0 logic_low 1k
rpreset preset_drive preset 1k

* UP held on into the filter, the current read on its way to vctrl
xcharge logic_high logic_low logic_low logic_high logic_low logic_low logic_high pump_out vctrl vmid vdd 0 filter_part
vmeter pump_out vctrl 0

* preset from 0 V and from vdd, with the pump frozen
xfrom_low logic_low logic_high logic_low logic_high logic_high preset logic_high out_a vctrl_a vmid_a vdd 0 filter_part
xfrom_high logic_low logic_high logic_low logic_high logic_high preset logic_high out_b vctrl_b vmid_b vdd 0 filter_part
vjoin_a out_a vctrl_a 0
vjoin_b out_b vctrl_b 0

.option method=trap klu
.save v(vctrl) i(vmeter) v(vmid) v(vctrl_a) v(vmid_a) v(vctrl_b) v(vmid_b)
.control
set wr_singlescale
set wr_vecnames
option numdgt=10
run
wrdata filter.data v(vctrl) i(vmeter) v(vmid) v(vctrl_a) v(vmid_a) v(vctrl_b) v(vmid_b)
.endc
.end
