* jitter bench: supplies, control lines and band bits around the ph8 path (benches/jitter.py adds the blocks,
* flattened so that every node of the path can be reached, the loads, and the kicks or the bias holds)

.param vcmv={vcm*vdd/1.8}

Vdd vdd 0 {vdd}
Vss vss 0 0

* control lines held at the lock point
Vcnt vcnt 0 {vcmv+vd/2}
Vcntb vcntb 0 {vcmv-vd/2}

* band bits from the controller's cells
Vb0 b0s 0 {vdd*(1-bit0)}
Vb1 b1s 0 {vdd*(1-bit1)}
Rb0 b0s b0n {rsource}
Rb1 b1s b1n {rsource}
Xb0 b0n 0 0 vdd vdd band0 sky130_fd_sc_hd__inv_1
Xb1 b1n 0 0 vdd vdd band1 sky130_fd_sc_hd__inv_1
