Bietap model bench: PFD timing at zero lead, t_en and the disable, each PFD loaded by its pump
.include header.spice
.include cells.spice
.include parts.spice
.include drivers.spice
.include pfd_stimulus.spice

vsupply vdd 0 {vdd}
rfreeze 0 freeze 1k

* ref and fb at zero lead
xref ref_raw c0 vdd 0 clock_buffer
xfb fb_raw c8 vdd 0 clock_buffer
xretime retime_raw c5 vdd 0 clock_buffer
ren en_drive pd_en 1k
xloop c0 c8 c5 pd_en freeze vctrl vdd 0 pfd_part
vhold vctrl 0 {0.444*vdd}

* fb alone, so UP stays set until pd_en falls
xfb2 fb_raw c8_2 vdd 0 clock_buffer
xretime2 retime_raw c5_2 vdd 0 clock_buffer
ren2 en2_drive pd_en2 1k
xloop2 0 c8_2 c5_2 pd_en2 freeze vctrl2 vdd 0 pfd_part
vhold2 vctrl2 0 {0.444*vdd}

.option method=trap klu
.save v(c0) v(c8) v(c5) v(pd_en) v(xloop.up) v(xloop.dn) v(xloop.xpfd.reset_b) v(pd_en2) v(xloop2.up)
.control
set wr_singlescale
set wr_vecnames
option numdgt=10
run
wrdata pfd.data v(c0) v(c8) v(c5) v(pd_en) v(xloop.up) v(xloop.dn) v(xloop.xpfd.reset_b) v(pd_en2) v(xloop2.up)
.endc
.end
