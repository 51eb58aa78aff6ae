* loop bench, step run and ten-cycle runs: the fixed part around dll_core (benches/loop.py adds the reference, the
* core's instance with its band and gate ties, the start, the charge tolerance and the run)

vsupply vdd 0 {vdd}
vground vss 0 0
rsource ref_source ref_in {rsource}

* codes at Gray(16), the band, the preset and the gates from kit tie cells, as the controller holds them in lock. The
* step run shuts every gate: with an ideal supply the gated buffers reach none of the loop's nodes. The ten-cycle
* runs hold them open.
xtie_code vss vss vdd vdd code_hi code_lo sky130_fd_sc_hd__conb_1
xtie_control vss vss vdd vdd tie_hi tie_lo sky130_fd_sc_hd__conb_1

* pfd_en through a kit buffer, as the controller drives it, released at {release}
ven pfd_en_s 0 pwl(0 0 {release} 0 {release+tedge} {vdd})
ren pfd_en_s pfd_en_n {rsource}
xpfd_en pfd_en_n vss vss vdd vdd pfd_en sky130_fd_sc_hd__buf_1

* ADC clock loads
cadc1 clk_adc1 vss {cadc}
cadc2 clk_adc2 vss {cadc}
cadc3 clk_adc3 vss {cadc}
cadc4 clk_adc4 vss {cadc}
cadc5 clk_adc5 vss {cadc}
cadc6 clk_adc6 vss {cadc}
cadc7 clk_adc7 vss {cadc}
cadc8 clk_adc8 vss {cadc}
