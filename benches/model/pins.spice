* First stages of the pins that every tap receiver output drives in the core
* (a PFD-type clock pin, a guard pin, an output gate's flip-flop clock and
* NAND), with the devices of the kit cells' input inverters.
.subckt tap_pins c vdd vss
XCLK1N clk1 c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ dfrtp_1 CLK inverter
XCLK1P clk1 c vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ dfrtp_1 CLK inverter
XCLK1LN x1 clk1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ the cell's second clock inverter
XCLK1LP x1 clk1 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ the cell's second clock inverter
XCLK2N clk2 c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ dfrtn_1 CLK_N inverter of the output gate
XCLK2P clk2 c vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ dfrtn_1 CLK_N inverter of the output gate
XCLK2LN x2 clk2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ the cell's second clock inverter
XCLK2LP x2 clk2 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ the cell's second clock inverter
XDN d c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ dfxtp_1 D input pair of the guard
XDP d c vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ dfxtp_1 D input pair of the guard
XNAN vss c vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ output gate NAND input, gate area only
XNAP vdd c vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ output gate NAND input, gate area only
CW1 clk1 vss 2f
CW2 clk2 vss 2f
CW3 x1 vss 2f
CW4 x2 vss 2f
CW5 d vss 1f
.ends tap_pins
