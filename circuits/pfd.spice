* Phase-frequency detector with its start gate
.subckt pfd ref_pfd ref_det ph8 ph1_clk pfd_en preset arm up dn line_en vdd vss

* matched clock buffers
* The detector compares the line's replica tap (ref_det, ph0 in the core) with ph8, each through the same buffer
* and load, so both buffers see a starved stage's edge.
Xbuf_ref ref_det vss vss vdd vdd ref_clk sky130_fd_sc_hd__buf_1
Xbuf_ph8 ph8 vss vss vdd vdd ph8_clk sky130_fd_sc_hd__buf_1
Cw_ref_clk ref_clk vss 2f $ wire estimate, 20 um
Cw_ph8_clk ph8_clk vss 2f $ wire estimate, 20 um
* ref_clk also clocks the enable flip-flop, so ph8_clk gets the same clock pin as a dummy, and ph8_clk clocks the
* flip-flop of the gap guard, so ref_clk gets that one as a dummy
Xff_dummy ph8_clk vss vdd vss vss vdd vdd dummy_q sky130_fd_sc_hd__dfrtp_1
Xff_gap_dummy ref_clk vss vdd vss vss vdd vdd gap_dummy_q sky130_fd_sc_hd__dfstp_1

* detector flip-flops
Xff_up ref_clk vdd reset_b vss vss vdd vdd up_q sky130_fd_sc_hd__dfrtp_1
Xff_dn ph8_clk vdd reset_b vss vss vdd vdd dn_q sky130_fd_sc_hd__dfrtp_1
Cw_up_q up_q vss 1f $ wire estimate, 10 um to the buffer

* output buffers
* A flip-flop's Q is still creeping towards the rail when the reset arrives, so a wider pulse also falls from higher up
* and ends later than its extra width alone. Each Q therefore drives one small inverter, and the pump and the reset gate
* see sharp, full-swing edges.
Xnup1 up_b up_q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light on Q
Xpup1 up_b up_q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2:1
Xnup2 up up_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the pump input and the reset gate
Xpup2 up up_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2:1
Xndn1 dn_b dn_q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xnup1
Xpdn1 dn_b dn_q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xpup1
Xndn2 dn dn_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xnup2
Xpdn2 dn dn_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xpup2
Cw_dn_q dn_q vss 1f $ wire estimate, 10 um to the buffer
Cw_up up vss 3f $ wire estimate, 30 um to the pump
Cw_dn dn vss 3f $ wire estimate, 30 um to the pump

* start gate
* line_en is retimed on the reference's falling edge, so the line gate opens and closes half a period clear of any
* rising edge. enable follows line_en on the first edge out of the replica stage, which therefore is never compared
* (its own copy reaches ph8 a line delay later), and it clears at once when line_en falls or the gap guard fires.
* With the reference stopped its falling edge never comes to retime pfd_en's fall, so preset, which rises one
* housekeeping cycle after pfd_en falls, clears line_en at once and may cut the pulse in flight. With the reference
* running, preset rises at least one housekeeping cycle after pfd_en falls, whether the controller stops the loop or
* rst_n is asserted, so line_en has already fallen on its own retiming and the clear changes nothing.
Xff_line ref_pfd pfd_en preset_b vss vss vdd vdd line_en sky130_fd_sc_hd__dfrtn_1
Xnp preset_b preset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, off the timing path
Xpp preset_b preset vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2:1
Xff_enable ref_clk line_en keep vss vss vdd vdd enable sky130_fd_sc_hd__dfrtp_1
Cw_line_en line_en vss 4f $ wire estimate, 40 um to the reference buffer
* enable_b = !(enable & present), so a missing edge holds the detector in reset before enable has cleared
Xni enable_b enable ni vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked pair, twice minimum
Xni2 ni present vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ other half of the stack
Xpi enable_b enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the inverter it replaces
Xpi2 enable_b present vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as Xpi
* keep = line_en & present, the enable flip-flop's reset
Xnk keep_b line_en nk vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked pair, twice minimum
Xnk2 nk present vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ other half of the stack
Xpk keep_b line_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the stack
Xpk2 keep_b present vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as Xpk
Xnk3 keep keep_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives one reset pin
Xpk3 keep keep_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2:1

* gap guard
* In lock ph8's edge falls between the reference's edge into the pfd branch and that edge's ph1, each a replica stage
* (T/8) away. While the guard is armed, ph8_clk samples that window, and a closed window means that the reference
* edge ph8 should meet is missing, whether the reference stopped low or high. present then drops for a self-timed
* 0.3 to 0.5 ns, which resets the detector and clears enable. The next reference edge re-arms the detector through
* the start gate without being compared, as at the release, so no comparison runs against a missing edge. Disarmed
* (arm low, every output gate shut), the set input holds present high, because during acquisition ph8 can lead by
* more than T/8 and the guard would then chop every comparison.
Xw1 ref_b ref_pfd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, a light load on ref_pfd
Xw1p ref_b ref_pfd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2:1
* window = !(ref_b | ph1_clk)
Xw2 window ref_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xw3 window ph1_clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xw4 wm ref_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ series pair, 2:1 per device
Xw5 window ph1_clk wm vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as Xw4
Xff_gap ph8_clk window gap_set_b vss vss vdd vdd present sky130_fd_sc_hd__dfstp_1
Xg1 late1 present vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, three inverters set the pulse
Xg1p late1 present vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2:1
Xg2 late2 late1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as Xg1
Xg2p late2 late1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2:1
Xg3 late_b late2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as Xg1
Xg3p late_b late2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2:1
Xga arm_b arm vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
Xgap arm_b arm vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2:1
* gap_set_b = !(late_b | arm_b)
Xgs1 gap_set_b late_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xgs2 gap_set_b arm_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xgs3 gs late_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ series pair, 2:1 per device
Xgs4 gap_set_b arm_b gs vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as Xgs3

* reset gate, reset_b = !(up & dn | !enable)
* No delay is added: the flip-flops' reset-to-Q, the output buffers and this gate make a 262 ps reset pulse (pfd bench, tt, schematic).
Xna reset_b up stack vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ wide stack, it sets the reset pulse
Xnb stack dn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ other half of the stack
Xnc reset_b enable_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds reset only
Xpa pull up vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ small, keeps the load on Q low
Xpb pull dn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as pa
Xpc reset_b enable_b pull vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ release edge, not timing-critical
Cw_reset reset_b vss 2f $ wire estimate, 20 um to both flip-flops
.ends pfd
