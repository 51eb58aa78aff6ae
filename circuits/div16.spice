* Divide-by-16 of the reference, four kit toggle flip-flops in a ripple chain
.subckt div16 in out vdd vss
* ripple stages, each flip-flop's Q_N fed back to D
Xt1 in d1 vss vss vdd vdd q1 d1 sky130_fd_sc_hd__dfxbp_1
Xt2 q1 d2 vss vss vdd vdd q2 d2 sky130_fd_sc_hd__dfxbp_1
Xt3 q2 d3 vss vss vdd vdd q3 d3 sky130_fd_sc_hd__dfxbp_1
Xt4 q3 d4 vss vss vdd vdd q4 d4 sky130_fd_sc_hd__dfxbp_1
* output buffer to the controller's synchroniser
Xout q4 vss vss vdd vdd out sky130_fd_sc_hd__buf_1
* wire estimates, about 20 um per hop
Cw1 q1 vss 2f
Cw2 q2 vss 2f
Cw3 q3 vss 2f
Cw4 q4 vss 2f
.ends div16
