Bietap model bench: monitor trip points on slow vctrl ramps and its response to a step
.include header.spice
.include cells.spice
.include parts.spice
.include monitor_stimulus.spice

vsupply vdd 0 {vdd}
rinner inner_drive inner 1k
xmonitor vctrl inner vc_low vc_high vdd 0 monitor_part

* the logic's synchronizer flip-flops as load
xsync_low 0 vc_low 0 0 vdd vdd sync_low sky130_fd_sc_hd__dfxtp_1
xsync_high 0 vc_high 0 0 vdd vdd sync_high sky130_fd_sc_hd__dfxtp_1

.option method=trap klu
.save v(vctrl) v(inner) v(vc_low) v(vc_high)
.control
set wr_singlescale
set wr_vecnames
option numdgt=10
run
wrdata monitor.data v(vctrl) v(inner) v(vc_low) v(vc_high)
.endc
.end
