Bietap model bench: the line's control against vctrl, swept slowly and after a step
.include header.spice
.include cells.spice
.include parts.spice
.include bias_stimulus.spice

vsupply vdd 0 {vdd}
xcontrol 0 0 0 vctrl lctl vdd 0 control_part

.option method=trap klu
.save v(lctl) v(vctrl)
.control
set wr_singlescale
set wr_vecnames
option numdgt=10
dc vctrl_source $&sweep_start $&sweep_stop $&sweep_step
wrdata bias_dc.data v(lctl)
tran $&step_time $&stop_time 0 $&step_time
wrdata bias_step.data v(vctrl) v(lctl)
.endc
.end
