* Delay of the pseudo-NMOS stage and of the CMOS inverter against load
.include corner.spice

* Pull-up width of the pseudo-NMOS stages, stepped by the control section
.param pullup=1

.subckt inverter a y vdd vss wn=1
XMN y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 w={2*wn} l=0.15 ad={0.58*wn} as={0.58*wn} pd={2*(2*wn+0.29)} ps={2*(2*wn+0.29)}
.ends

* Pseudo-NMOS stage behind a 1/2 um inverter
.subckt pseudo in gate out vctrl vdd vss wu=1 lu=0.15 load=10f
Xdriver in gate vdd vss inverter wn=1
XMN out gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP out vctrl vdd vdd sky130_fd_pr__pfet_01v8 w={wu} l={lu} ad={0.29*wu} as={0.29*wu} pd={2*(wu+0.29)} ps={2*(wu+0.29)}
CL out vss {load}
.ends

* Inverter behind a copy of itself
.subckt chain in gate out vdd vss wn=1 load=10f
Xdriver in gate vdd vss inverter wn={wn}
Xload gate out vdd vss inverter wn={wn}
CL out vss {load}
.ends

* Supplies and stimulus
* The 40 ns period lets the stages reach their static levels, which set the
* swing. A stage still moving at the end of a half period is left out of the
* table.
vsupply vdd 0 {vdd}
vin in 0 pulse(0 {vdd} 1n 50p 50p 19.95n 40n)
vc055 vc055 0 0.55
vc080 vc080 0 0.80
vc105 vc105 0 1.05

* Pseudo-NMOS stages, L = 0.15 um pull-up
XA1 in ga1 ya1 vc055 vdd 0 pseudo wu={pullup} lu=0.15 load=5f
XA2 in ga2 ya2 vc055 vdd 0 pseudo wu={pullup} lu=0.15 load=10f
XA3 in ga3 ya3 vc055 vdd 0 pseudo wu={pullup} lu=0.15 load=20f
XA4 in ga4 ya4 vc055 vdd 0 pseudo wu={pullup} lu=0.15 load=50f
XA5 in ga5 ya5 vc055 vdd 0 pseudo wu={pullup} lu=0.15 load=100f
XB1 in gb1 yb1 vc080 vdd 0 pseudo wu={pullup} lu=0.15 load=5f
XB2 in gb2 yb2 vc080 vdd 0 pseudo wu={pullup} lu=0.15 load=10f
XB3 in gb3 yb3 vc080 vdd 0 pseudo wu={pullup} lu=0.15 load=20f
XB4 in gb4 yb4 vc080 vdd 0 pseudo wu={pullup} lu=0.15 load=50f
XB5 in gb5 yb5 vc080 vdd 0 pseudo wu={pullup} lu=0.15 load=100f
XC1 in gc1 yc1 vc105 vdd 0 pseudo wu={pullup} lu=0.15 load=5f
XC2 in gc2 yc2 vc105 vdd 0 pseudo wu={pullup} lu=0.15 load=10f
XC3 in gc3 yc3 vc105 vdd 0 pseudo wu={pullup} lu=0.15 load=20f
XC4 in gc4 yc4 vc105 vdd 0 pseudo wu={pullup} lu=0.15 load=50f
XC5 in gc5 yc5 vc105 vdd 0 pseudo wu={pullup} lu=0.15 load=100f

* Pseudo-NMOS stages, L = 0.3 um pull-up
XD1 in gd1 yd1 vc055 vdd 0 pseudo wu={pullup} lu=0.3 load=5f
XD2 in gd2 yd2 vc055 vdd 0 pseudo wu={pullup} lu=0.3 load=10f
XD3 in gd3 yd3 vc055 vdd 0 pseudo wu={pullup} lu=0.3 load=20f
XD4 in gd4 yd4 vc055 vdd 0 pseudo wu={pullup} lu=0.3 load=50f
XD5 in gd5 yd5 vc055 vdd 0 pseudo wu={pullup} lu=0.3 load=100f
XE1 in ge1 ye1 vc080 vdd 0 pseudo wu={pullup} lu=0.3 load=5f
XE2 in ge2 ye2 vc080 vdd 0 pseudo wu={pullup} lu=0.3 load=10f
XE3 in ge3 ye3 vc080 vdd 0 pseudo wu={pullup} lu=0.3 load=20f
XE4 in ge4 ye4 vc080 vdd 0 pseudo wu={pullup} lu=0.3 load=50f
XE5 in ge5 ye5 vc080 vdd 0 pseudo wu={pullup} lu=0.3 load=100f
XF1 in gf1 yf1 vc105 vdd 0 pseudo wu={pullup} lu=0.3 load=5f
XF2 in gf2 yf2 vc105 vdd 0 pseudo wu={pullup} lu=0.3 load=10f
XF3 in gf3 yf3 vc105 vdd 0 pseudo wu={pullup} lu=0.3 load=20f
XF4 in gf4 yf4 vc105 vdd 0 pseudo wu={pullup} lu=0.3 load=50f
XF5 in gf5 yf5 vc105 vdd 0 pseudo wu={pullup} lu=0.3 load=100f

* CMOS inverters, P/N = 2
XH1 in gh1 yh1 vdd 0 chain wn=0.5 load=5f
XH2 in gh2 yh2 vdd 0 chain wn=0.5 load=10f
XH3 in gh3 yh3 vdd 0 chain wn=0.5 load=20f
XH4 in gh4 yh4 vdd 0 chain wn=0.5 load=50f
XH5 in gh5 yh5 vdd 0 chain wn=0.5 load=100f
XI1 in gi1 yi1 vdd 0 chain wn=1 load=5f
XI2 in gi2 yi2 vdd 0 chain wn=1 load=10f
XI3 in gi3 yi3 vdd 0 chain wn=1 load=20f
XI4 in gi4 yi4 vdd 0 chain wn=1 load=50f
XI5 in gi5 yi5 vdd 0 chain wn=1 load=100f
XJ1 in gj1 yj1 vdd 0 chain wn=2 load=5f
XJ2 in gj2 yj2 vdd 0 chain wn=2 load=10f
XJ3 in gj3 yj3 vdd 0 chain wn=2 load=20f
XJ4 in gj4 yj4 vdd 0 chain wn=2 load=50f
XJ5 in gj5 yj5 vdd 0 chain wn=2 load=100f
XK1 in gk1 yk1 vdd 0 chain wn=4 load=5f
XK2 in gk2 yk2 vdd 0 chain wn=4 load=10f
XK3 in gk3 yk3 vdd 0 chain wn=4 load=20f
XK4 in gk4 yk4 vdd 0 chain wn=4 load=50f
XK5 in gk5 yk5 vdd 0 chain wn=4 load=100f

.option method=trap klu
.control
set wr_singlescale
set wr_vecnames
option numdgt=7

* One run for each pull-up width
* The saves follow the reset because a reset clears them.
foreach width 0.42 1 2 4
  alterparam pullup=$width
  reset
  save in
  foreach group a b c d e f h i j k
    foreach load 1 2 3 4 5
      save g{$group}{$load} y{$group}{$load}
    end
  end
  tran 1p 41n 0 5p
  wrdata delays_{$width}.dat all
  destroy all
end
.endc
.end
