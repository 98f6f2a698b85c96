* Falling-edge retiming flip-flop with switched cross-coupled latches and an asynchronous clear
.subckt regenerative_flop d clk reset_b q vdd vss

* clock pin and non-overlapping phases
* The clk pin is the gate of XCN1 and XCP1 alone, 1.61 fF at tt (the kit
* dfrtn_1 lists 1.79 fF). wm (master write) and ws (slave write) come from
* cross-coupled NORs, so each latch closes before the other opens.
XCN1 clk_b clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeps the clk pin light
XCP1 clk_b clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XCN1
XCN2 clk_t clk_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives one NOR input
XCP2 clk_t clk_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ as XCN2
XWMN1 wm clk_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ fast fall closes the master at the falling clk edge
XWMN2 wm ws vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds wm low while the slave is open
XWMP1 wm_s ws vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair, rise only once ws has fallen
XWMP2 wm clk_b wm_s vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XWMP1
XWSN1 ws clk_t vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ fast fall closes the slave at the rising clk edge
XWSN2 ws wm vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds ws low while the master is open
XWSP1 ws_s wm vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ series pair, rise only once wm has fallen
XWSP2 ws clk_t ws_s vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as XWSP1
XWMIN wm_b wm vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the master tail and write pfets
XWMIP wm_b wm vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ as XWMIN
XWSIN ws_b ws vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XWMIN
XWSIP ws_b ws vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ as XWMIN
XWMDN wm_d wm_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ takes the wide head off the NOR output
XWMDP wm_d wm_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ as XWMDN
XSHN s_hold clk_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ switches the slave pair off before ws opens the slave
XSHP s_hold clk_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ as XSHN
XSHBN s_hold_b s_hold vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XSHN
XSHBP s_hold_b s_hold vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ as XSHN

* clear and data input
XRN rst reset_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clear is not timed
XRP rst reset_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ as XRN
XDN1 d_b d d_s vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ series pair, 1.71 fF on the d pin at tt
XDN2 d_s reset_b vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ forces the data to 0 under clear
XDP1 d_b d vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ as XDN1
XDP2 d_b reset_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ only acts under clear
XDIN d_t d_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ true data for the other side
XDIP d_t d_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ as XDIN

* master write gates, open while clk is high
XMTN1 ma wm d_t vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ sets the write slope into the pair, its junction sits on a regenerating node
XMTP1 ma wm_b d_t vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XMTN1
XMTN2 mb wm d_b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XMTN1
XMTP2 mb wm_b d_b vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XMTN1

* master pair, switched on while clk is low
* The head and tail are shared by both sides, so they carry only the common
* mode and leave the differential gm of the pair whole.
XMPN1 ma mb m_tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt sets tau at ss_cold, gm over C near balance
XMPN2 mb ma m_tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XMPN1
XMPP1 ma mb m_head vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt at its 0.35 um minimum, tau at ss_cold 30 ps against 61 ps with the regular pfet
XMPP2 mb ma m_head vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XMPP1
XMTAIL m_tail wm_b vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, so its drop at balance stays small
XMHEAD m_head wm_d vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as XMTAIL
XMCLR ma rst vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ overrides XMPP1 through the head, the pair flips mb
XMBN1 sa_in mb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ buffer to the slave, its gate is part of the master's load
XMBP1 sa_in mb vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ as XMBN1
XMBN2 sb_in ma vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XMBN1
XMBP2 sb_in ma vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ as XMBN1

* slave write gates, open while clk is low
XSTN1 sa ws sa_in vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ sets the clock to q once the slave opens
XSTP1 sa ws_b sa_in vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ as XSTN1
XSTN2 sb ws sb_in vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ as XSTN1
XSTP2 sb ws_b sb_in vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ as XSTN1

* slave pair, switched on while clk is high
* It holds a master decision still open at the rising clk edge and goes on
* resolving it with the same tau.
XSPN1 sa sb s_tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XMPN1
XSPN2 sb sa s_tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XMPN1
XSPP1 sa sb s_head vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XMPP1
XSPP2 sb sa s_head vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XMPP1
XSTAIL s_tail s_hold vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XMTAIL
XSHEAD s_head s_hold_b vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as XMTAIL
XSCLR sa rst vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XMCLR

* output
XQN q sb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives a next d pin and a NAND input
XQP q sb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as XQN
XQDN q_dummy sa vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ loads sa as q loads sb
XQDP q_dummy sa vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as XQDN

* wire loads
CW1 clk_b vss 2f
CW2 clk_t vss 2f
CW3 wm vss 2f
CW4 ws vss 2f
CW5 wm_b vss 2f
CW6 ws_b vss 2f
CW7 rst vss 2f
CW8 d_b vss 2f
CW9 d_t vss 2f
CW10 ma vss 2f
CW11 mb vss 2f
CW12 m_tail vss 2f
CW13 m_head vss 2f
CW14 sa_in vss 2f
CW15 sb_in vss 2f
CW16 sa vss 2f
CW17 sb vss 2f
CW18 s_tail vss 2f
CW19 s_head vss 2f
CW20 q vss 2f
CW21 q_dummy vss 2f
CW22 wm_s vss 2f
CW23 ws_s vss 2f
CW24 d_s vss 2f
CW25 wm_d vss 2f
CW26 s_hold vss 2f
CW27 s_hold_b vss 2f
.ends
