* Loop filter testbench: capacitance from a current step, preset settling from both rails
.include corner.spice
.include cells.spice

.param vmid_v={0.8*vdd/1.8}
Vdd vdd 0 {vdd}
Vss vss 0 0
Vmid vmid 0 {vmid_v}
CWMID vmid 0 20f

* capacitance: preset to vmid, release, then 10 uA for 10 ns
Vpreset_cap preset_cap_src 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
Rpreset_cap preset_cap_src preset_cap 1k
Istep 0 vctrl_cap pwl(0 0 5n 0 5.01n 10u 15n 10u 15.01n 0)
XCAP vctrl_cap vmid preset_cap vdd vss loop_filter

* preset from 0 V and from vdd
Vpreset preset_src 0 pwl(0 0 1n 0 1.1n {vdd})
Rpreset preset_src preset 1k
XLOW vctrl_low vmid preset vdd vss loop_filter
XHIGH vctrl_high vmid preset vdd vss loop_filter
.ic v(vctrl_low)=0 v(vctrl_high)={vdd}

.option method=trap

.control
tran 5p 40n
meas tran v_start find v(vctrl_cap) at=6n
meas tran v_end find v(vctrl_cap) at=14n
let half = v(vdd)[0]/2
let below = v(vmid)[0]-0.005
let above = v(vmid)[0]+0.005
meas tran t_preset when v(preset)=$&half rise=1
meas tran t_low when v(vctrl_low)=$&below rise=1
meas tran t_high when v(vctrl_high)=$&above fall=1
meas tran v_low_end find v(vctrl_low) at=40n
meas tran v_high_end find v(vctrl_high) at=40n
let vmid_final = v(vmid)[0]
let capacitance_pf = 10e-6*8e-9/(v_end-v_start)*1e12
let preset_from_0_ns = (t_low-t_preset)*1e9
let preset_from_vdd_ns = (t_high-t_preset)*1e9
let preset_error_mv = 1e3*max(abs(v_low_end-vmid_final), abs(v_high_end-vmid_final))
echo "capacitance_pf = $&capacitance_pf"
echo "preset_from_0_ns = $&preset_from_0_ns"
echo "preset_from_vdd_ns = $&preset_from_vdd_ns"
echo "preset_final_error_mv = $&preset_error_mv"
.endc
.end
