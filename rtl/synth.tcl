# bietap_control to sky130_fd_sc_hd, failing on any latch (yosys -c, with LIBERTY and RTL_BUILD set)
set liberty $::env(LIBERTY)
set build $::env(RTL_BUILD)

yosys read_liberty -lib $liberty
yosys read_slang rtl/bietap_control.sv --top bietap_control
yosys hierarchy -check -top bietap_control
yosys synth -flatten -top bietap_control

# read_slang turns a latch into a combinational loop, which check sees before mapping
yosys check -assert
yosys select -assert-none {t:$dlatch} {t:$adlatch} {t:$dlatchsr} {t:$_DLATCH_*} {t:$_DLATCHSR_*}

# Multi-supply (lpflow) and probe cells stay out, as in the kit's own flow
yosys dfflibmap -liberty $liberty -dont_use *lpflow*
yosys abc -liberty $liberty -dont_use *lpflow* -dont_use *probe*
yosys opt_clean
yosys select -assert-none {t:sky130_fd_sc_hd__dlx*} {t:sky130_fd_sc_hd__dlr*} {t:*latch*}
yosys check -assert

yosys tee -q -o $build/stat.txt stat -liberty $liberty
yosys write_verilog -noattr $build/bietap_control.v

# Cell and flip-flop count
set report [read [open $build/stat.txt]]
regexp {(\d+)\s+\S+\s+cells} $report -> cells
set flops 0
foreach {line count} [regexp -all -inline {(\d+)\s+\S+\s+sky130_fd_sc_hd__df\w+} $report] {
  incr flops $count
}
puts "bietap_control: $cells cells, $flops flip-flops, no latch"
