* Reference buffer, a squarer and four matched branches
.subckt refbuf ref_in line_en ref_pfd ref_line ref_samp ref_div vdd vss

* squarer
Xn1 sq ref_in vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ small input, about 3 fF on the pin
Xp1 sq ref_in vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 2:1 puts the threshold near mid-supply
Xn2 ref sq vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the four branch gates, about 20 fF
Xp2 ref sq vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2:1 for equal edges
Cw_ref ref vss 4f $ wire estimate, 40 um spine to the four branches

* Every branch is the same NAND2 and inverter, scaled with its load so that the four delays match.
* The line branch gates with line_en, the others tie that input high.
* pfd branch, scale 1.2
Xna_pfd nand_pfd ref stack_pfd vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ stacked pair, 1.2x the driver nMOS
Xnb_pfd stack_pfd vdd vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ other half of the stack
Xpa_pfd nand_pfd ref vdd vdd sky130_fd_pr__pfet_01v8 w=1.56 l=0.15 ad=0.4524 as=0.4524 pd=3.7 ps=3.7 $ 1.3x the stack for even NAND edges
Xpb_pfd nand_pfd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1.56 l=0.15 ad=0.4524 as=0.4524 pd=3.7 ps=3.7 $ as pa
Xnd_pfd ref_pfd nand_pfd vss vss sky130_fd_pr__nfet_01v8 w=1.01 l=0.15 ad=0.2929 as=0.2929 pd=2.6 ps=2.6 $ driver, sized with the branch load
Xpd_pfd ref_pfd nand_pfd vdd vdd sky130_fd_pr__pfet_01v8 w=2.02 l=0.15 ad=0.5858 as=0.5858 pd=4.62 ps=4.62 $ 2:1 for equal edges
Cw_pfd ref_pfd vss 5f $ wire estimate, 50 um to the detector

* line branch, scale 1.124
Xna_line nand_line ref stack_line vss sky130_fd_pr__nfet_01v8 w=1.12 l=0.15 ad=0.3248 as=0.3248 pd=2.82 ps=2.82 $ stacked pair, 1.2x the driver nMOS
Xnb_line stack_line line_en vss vss sky130_fd_pr__nfet_01v8 w=1.12 l=0.15 ad=0.3248 as=0.3248 pd=2.82 ps=2.82 $ other half of the stack
Xpa_line nand_line ref vdd vdd sky130_fd_pr__pfet_01v8 w=1.46 l=0.15 ad=0.4234 as=0.4234 pd=3.5 ps=3.5 $ 1.3x the stack for even NAND edges
Xpb_line nand_line line_en vdd vdd sky130_fd_pr__pfet_01v8 w=1.46 l=0.15 ad=0.4234 as=0.4234 pd=3.5 ps=3.5 $ as pa
Xnd_line ref_line nand_line vss vss sky130_fd_pr__nfet_01v8 w=0.94 l=0.15 ad=0.2726 as=0.2726 pd=2.46 ps=2.46 $ driver, sized with the branch load
Xpd_line ref_line nand_line vdd vdd sky130_fd_pr__pfet_01v8 w=1.89 l=0.15 ad=0.5481 as=0.5481 pd=4.36 ps=4.36 $ 2:1 for equal edges
Cw_line ref_line vss 3f $ wire estimate, 30 um to the first line stage

* samp branch, scale 1.29
Xna_samp nand_samp ref stack_samp vss sky130_fd_pr__nfet_01v8 w=1.29 l=0.15 ad=0.3741 as=0.3741 pd=3.16 ps=3.16 $ stacked pair, 1.2x the driver nMOS
Xnb_samp stack_samp vdd vss vss sky130_fd_pr__nfet_01v8 w=1.29 l=0.15 ad=0.3741 as=0.3741 pd=3.16 ps=3.16 $ other half of the stack
Xpa_samp nand_samp ref vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 1.3x the stack for even NAND edges
Xpb_samp nand_samp vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as pa
Xnd_samp ref_samp nand_samp vss vss sky130_fd_pr__nfet_01v8 w=1.08 l=0.15 ad=0.3132 as=0.3132 pd=2.74 ps=2.74 $ driver, sized with the branch load
Xpd_samp ref_samp nand_samp vdd vdd sky130_fd_pr__pfet_01v8 w=2.17 l=0.15 ad=0.6293 as=0.6293 pd=4.92 ps=4.92 $ 2:1 for equal edges
Cw_samp ref_samp vss 8f $ wire estimate, 80 um to the sampler

* div branch, scale 0.911
Xna_div nand_div ref stack_div vss sky130_fd_pr__nfet_01v8 w=0.91 l=0.15 ad=0.2639 as=0.2639 pd=2.4 ps=2.4 $ stacked pair, 1.2x the driver nMOS
Xnb_div stack_div vdd vss vss sky130_fd_pr__nfet_01v8 w=0.91 l=0.15 ad=0.2639 as=0.2639 pd=2.4 ps=2.4 $ other half of the stack
Xpa_div nand_div ref vdd vdd sky130_fd_pr__pfet_01v8 w=1.18 l=0.15 ad=0.3422 as=0.3422 pd=2.94 ps=2.94 $ 1.3x the stack for even NAND edges
Xpb_div nand_div vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1.18 l=0.15 ad=0.3422 as=0.3422 pd=2.94 ps=2.94 $ as pa
Xnd_div ref_div nand_div vss vss sky130_fd_pr__nfet_01v8 w=0.77 l=0.15 ad=0.2233 as=0.2233 pd=2.12 ps=2.12 $ driver, sized with the branch load
Xpd_div ref_div nand_div vdd vdd sky130_fd_pr__pfet_01v8 w=1.53 l=0.15 ad=0.4437 as=0.4437 pd=3.64 ps=3.64 $ 2:1 for equal edges
Cw_div ref_div vss 5f $ wire estimate, 50 um to the divider

.ends refbuf
