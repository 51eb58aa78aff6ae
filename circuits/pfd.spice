* Phase-frequency detector with its start gate
.subckt pfd ref_pfd ref_det ph8 pfd_en preset up dn line_en vdd vss

* matched clock buffers
* The detector compares the line's replica tap (ref_det, ph0 in the core) with ph8, each through the same buffer
* and load, so both buffers see a starved stage's edge.
Xbuf_ref ref_det vss vss vdd vdd ref_clk sky130_fd_sc_hd__buf_1
Xbuf_ph8 ph8 vss vss vdd vdd ph8_clk sky130_fd_sc_hd__buf_1
Cw_ref_clk ref_clk vss 2f $ wire estimate, 20 um
Cw_ph8_clk ph8_clk vss 2f $ wire estimate, 20 um
* ref_clk also clocks the enable flip-flop, so ph8_clk gets the same clock pin as a dummy
Xff_dummy ph8_clk vss vdd vss vss vdd vdd dummy_q sky130_fd_sc_hd__dfrtp_1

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
* (its own copy reaches ph8 a line delay later), and it clears at once when line_en falls.
* With the reference stopped its falling edge never comes to retime pfd_en's fall, so preset, which rises one
* housekeeping cycle after pfd_en falls, clears line_en at once and may cut the pulse in flight. With the reference
* running, preset rises at least one housekeeping cycle after pfd_en falls, whether the controller stops the loop or
* rst_n is asserted, so line_en has already fallen on its own retiming and the clear changes nothing.
Xff_line ref_pfd pfd_en preset_b vss vss vdd vdd line_en sky130_fd_sc_hd__dfrtn_1
Xnp preset_b preset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, off the timing path
Xpp preset_b preset vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2:1
Xff_enable ref_clk line_en line_en vss vss vdd vdd enable sky130_fd_sc_hd__dfrtp_1
Cw_line_en line_en vss 4f $ wire estimate, 40 um to the reference buffer
Xni enable_b enable vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, off the timing path
Xpi enable_b enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2:1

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
