# Kedrin controller on the 50 MHz housekeeping clock
source /opt/signoff/sdc.tcl

# clock
create_clock -name hk_clk -period 20 [get_ports hk_clk]
set_clock_uncertainty -setup 0.2 [get_clocks hk_clk]
set_clock_uncertainty -hold 0.05 [get_clocks hk_clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# port groups
set asynchronous [get_ports {rst_n ref_div16 samp[*] vd_fast vd_slow}]
set registered [get_ports {skew_we skew_phase[*] skew_code[*] band_force_en band_force[*] out_en[*]}]

# drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 [get_ports hk_clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [concat $asynchronous $registered]
set_load 0.02 [all_outputs]

# Before the tree this is -clock hk_clk. After it, a reference pin adds the registers' mean clock arrival.
set outside [at_mean_arrival hk_clk]

# The register block's flip-flops on hk_clk take half the period for clock to output and wiring.
set_input_delay {*}$outside -max 10 $registered
set_input_delay {*}$outside -min 0 $registered

# The asynchronous inputs go only to a synchroniser's first stage, and rst_n only to the reset synchroniser,
# so any arrival is taken. The late budget leaves 4 ns for the wire to keep those stages by their ports.
set_input_delay {*}$outside -max 16 $asynchronous
set_input_delay {*}$outside -min 0 $asynchronous

# The outputs drive kit cells in the analog core, which has no hk_clk. Half the period is left for the wires.
set_output_delay {*}$outside -max 10 [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]
