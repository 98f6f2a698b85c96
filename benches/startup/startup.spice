Bietap cold start: the search blocks from a supply ramp, with the logic in co-simulation
.include header.spice
.include cells.spice
.include search.spice
.include startup.param

* Supply ramp from 0 V, and the reference running from the start, 50 ohm with 100 ps edges
vsupply vdd 0 pwl(0 0 {ramp} {vdd})
vref ref_drive 0 pulse(0 {vdd} {period/4} 100p 100p {period/2-100p} {period})
rref ref_drive ref 50
vrst rst_n 0 pwl(0 0 {release-50p} 0 {release+50p} {vdd})

* bietap_core without its output gates, buffers and reference_enable, which
* the search does not use (search.spice, cut from the core by the run script)
xcore ref band0 band1 preset pd_en hold inner clk_div8 los q1 q2 q3 q5 q6 vc_low vc_high vdd 0 bietap_search

* Logic inputs, read at vdd/2
abridge_in [clk_div8 rst_n los q1 q2 q3 q5 q6 vc_low vc_high]
+ [clk_d rst_n_d los_d q1_d q2_d q3_d q5_d q6_d vc_low_d vc_high_d] to_logic
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

* bietap_control under Icarus, compiled into the run folder
alogic [clk_d rst_n_d los_d q1_d q2_d q3_d q5_d q6_d vc_low_d vc_high_d]
+ [band0_d band1_d preset_d pd_en_d hold_d inner_d en_tap_d en_ref_d locked_d cal_fail_d] logic
.model logic d_cosim simulation="ivlng" sim_args=["startup_logic"]

* Logic outputs, each to a kit buf_2 on the core's supply as the pads have them
abridge_out [band0_d band1_d preset_d pd_en_d hold_d inner_d en_tap_d en_ref_d locked_d cal_fail_d]
+ [band0_in band1_in preset_in pd_en_in hold_in inner_in en_tap_in en_ref_in locked cal_fail] from_logic
.model from_logic dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=50p t_fall=50p
xdrive_band0 band0_in 0 0 vdd vdd band0 sky130_fd_sc_hd__buf_2
xdrive_band1 band1_in 0 0 vdd vdd band1 sky130_fd_sc_hd__buf_2
xdrive_preset preset_in 0 0 vdd vdd preset sky130_fd_sc_hd__buf_2
xdrive_pd_en pd_en_in 0 0 vdd vdd pd_en sky130_fd_sc_hd__buf_2
xdrive_hold hold_in 0 0 vdd vdd hold sky130_fd_sc_hd__buf_2
xdrive_inner inner_in 0 0 vdd vdd inner sky130_fd_sc_hd__buf_2
xdrive_en_tap en_tap_in 0 0 vdd vdd en_tap sky130_fd_sc_hd__buf_2
xdrive_en_ref en_ref_in 0 0 vdd vdd en_ref sky130_fd_sc_hd__buf_2

.option method=trap klu
.tran {step} {stop} 0 {step}
.save v(vdd) v(rst_n) v(clk_div8) v(locked) v(cal_fail) v(band0) v(band1) v(preset) v(pd_en)
+ v(xcore.vctrl) v(xcore.xlinebias.vtop)
.csparam supply={vdd}
.csparam first_check={first_check}
.csparam segment={segment}
.csparam most_segments={segments}
.csparam run_end={run_end}

* The run pauses when cal_fail or locked rises and at the end of every
* segment of 20 clk_div8 cycles. It stops once cal_fail is high, or once
* locked has stayed high for a whole segment from its rise, or at run_end.
.control
set wr_singlescale
set wr_vecnames
option numdgt=16
let mid = supply/2
let check_at = first_check
let segments = 0
let watching = 0
let finished = 0
stop when time > $&check_at
stop when v(cal_fail) > $&mid
stop when v(locked) > $&mid
run
while finished = 0
  let last = length(time) - 1
  let now = time[last]
  let fail_now = v(cal_fail)[last]
  let lock_now = v(locked)[last]
  echo "pause at $&now s: locked $&lock_now V, cal_fail $&fail_now V"
  if fail_now > mid
    let finished = 1
  end
  if finished = 0
    if now >= check_at
      if watching = 1
        let from = check_at - segment
        meas tran lock_low min v(locked) from=$&from to=$&check_at
        if lock_low > mid
          let finished = 1
        end
        let watching = 0
      end
      let segments = segments + 1
      let check_at = check_at + segment
    else
      if lock_now > mid
        let watching = 1
        let check_at = now + segment
      end
    end
  end
  if segments >= most_segments
    let finished = 1
  end
  if now >= run_end
    let finished = 1
  end
  if finished = 0
    delete all
    stop when time > $&check_at
    stop when v(cal_fail) > $&mid
    if watching = 0
      stop when v(locked) > $&mid
    end
    resume
  end
end
wrdata startup.data v(vdd) v(rst_n) v(clk_div8) v(locked) v(cal_fail) v(band0) v(band1) v(preset) v(pd_en)
+ v(xcore.vctrl) v(xcore.xlinebias.vtop)
.endc
.end
