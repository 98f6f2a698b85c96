* Falling-edge retiming flip-flop with head-switched cross-coupled latches and an asynchronous clear
.subckt regenerative_flop d clk reset_b q vdd vss

* clock
* Both latches run straight from clk_b and clk_t, with no non-overlap. At the
* rising edge the master opens one inverter delay before the slave's pfet write
* gate closes, and the path through the master, its buffer and that gate is
* slower (the block testbench moves d just ahead of a rising edge to check it).
XCN1 clk_b clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeps the clk pin at 1.58 fF
XCP1 clk_b clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XCN1
XCN2 clk_t clk_b vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ four write gates and a head, 0.42 um left a retime point 8.5 ps off the fit at ss_hot
XCP2 clk_t clk_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ as XCN2

* clear and data input
* Each master side has its own driver from d. A side driven through the other
* side's driver waits for that driver, which stalls against the pair's nfet.
XRN rst reset_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clear is not timed
XRP rst reset_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ as XRN
XDN1 d_b_true d d_true_s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives one inverter
XDN2 d_true_s reset_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ forces the data to 0 under clear
XDP1 d_b_true d vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XDN1
XDP2 d_b_true reset_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ only acts under clear
XDIN d_t d_b_true vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ writes ma through XMTN1
XDIP d_t d_b_true vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XDIN
XDN3 d_b d d_s vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ series pair, writes mb through XMTN2
XDN4 d_s reset_b vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ as XDN3
XDP3 d_b d vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ as XDN3
XDP4 d_b reset_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ only acts under clear

* master write gates, open while clk is high
XMTN1 ma clk_t d_t vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ pulls down unopposed with the head off, small for the clock load
XMTP1 ma clk_b d_t vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ as XMTN1
XMTN2 mb clk_t d_b vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ as XMTN1
XMTP2 mb clk_b d_b vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ as XMTN1

* master pair, head switched on while clk is low
* Only the pfets are switched. The nfets stay on, so a write pulls its low side
* down against nothing, and the high side follows once the nfet under it lets go.
XMPN1 ma mb vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt, tau 32.6 ps at ss_cold with the pfets below, 1.5 um gave 38.9 ps
XMPN2 mb ma vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XMPN1
XMPP1 ma mb m_head vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt at its 0.35 um minimum, as XMPN1
XMPP2 mb ma m_head vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XMPP1
XMHEAD m_head clk_t vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ carries the common mode only, as wide as a pfet of the pair
XMCLR ma rst vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ overrides XMPP1 through the head, 0.42 um did not clear an earlier 1.5 um pair
XMBN1 sa_in mb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ buffer to the slave, its gate is part of the master's load
XMBP1 sa_in mb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XMBN1
XMBN2 sb_in ma vss vss sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ as XMBN1
XMBP2 sb_in ma vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XMBN1

* slave write gates, open while clk is low
XSTN1 sa clk_b sa_in vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ the slave head is off while it is written, so these pull down unopposed
XSTP1 sa clk_t sa_in vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ as XSTN1
XSTN2 sb clk_b sb_in vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ as XSTN1
XSTP2 sb clk_t sb_in vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ as XSTN1

* slave pair, head switched on while clk is high
XSPN1 sa sb vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XMPN1
XSPN2 sb sa vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XMPN1
XSPP1 sa sb s_head vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XMPP1
XSPP2 sb sa s_head vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XMPP1
XSHEAD s_head clk_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XMHEAD
XSCLR sa rst vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ as XMCLR

* output
XQN q sb vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ drives a next d pin and a NAND input
XQP q sb vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ as XQN
XQDN q_dummy sa vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ loads sa as q loads sb
XQDP q_dummy sa vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ as XQDN

* wire loads
CW1 clk_b vss 2f
CW2 clk_t vss 2f
CW3 rst vss 2f
CW4 d_b_true vss 2f
CW5 d_true_s vss 2f
CW6 d_t vss 2f
CW7 d_b vss 2f
CW8 d_s vss 2f
CW9 ma vss 2f
CW10 mb vss 2f
CW11 m_head vss 2f
CW12 sa_in vss 2f
CW13 sb_in vss 2f
CW14 sa vss 2f
CW15 sb vss 2f
CW16 s_head vss 2f
CW17 q vss 2f
CW18 q_dummy vss 2f
.ends
