Bietap model bench: charge that the PFD and pump put on vctrl for single leads, with every load of vctrl
.include header.spice
.include cells.spice
.include parts.spice
.include drivers.spice
.include charge_stimulus.spice

vsupply vdd 0 {vdd}
rfreeze 0 freeze 1k
rpreset 0 preset 1k
vinner inner_drive 0 {vdd}
rinner inner_drive inner 1k
vpd_en pd_en_drive 0 {vdd}
rpd_en pd_en_drive pd_en 1k

xref ref_raw c0 vdd 0 clock_buffer
xfb fb_raw c8 vdd 0 clock_buffer
xretime retime_raw c5 vdd 0 clock_buffer
xloop c0 c8 c5 pd_en freeze preset inner pump_out vctrl lctl vdd 0 charge_part
vmeter pump_out vctrl 0

.option method=trap klu
.save v(c0) v(c8) v(vctrl) v(lctl) i(vmeter)
.control
set wr_singlescale
set wr_vecnames
option numdgt=10
run
wrdata charge.data v(c0) v(c8) v(vctrl) v(lctl) i(vmeter)
.endc
.end
