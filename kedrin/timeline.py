"""The core's timeline, shared by the loop bench's settling run and the buffer bench's return and reset cases, which
replay the controller's outputs on the same clock."""

# reset released, then the housekeeping clock
RESET = 0.5e-9
HK_PERIOD = 20e-9
# hk_clk's edges are kept 0.8 ns or more from every breakpoint of the reference source at 250 MHz: an hk_clk edge on a
# reference breakpoint drove the time step down to 5e-23 s at ss_hot.
HK_PHASE = 2.12e-9
# The lock flag rises at 542 to 562 ns in the settling run, and the reference stops at STOP. Lock is judged over the 20
# cycles after the flag's rise, so a flag one housekeeping cycle later than 562 ns would leave too few before STOP
# and fail the bench.
STOP = 650e-9
# clock to output of the controller's registers
OUTPUT_DELAY = 300e-12
# The controller resets band, preset and the codes on the second rising hk_clk edge after rst_n falls, so from
# power-up they are unknown until then. They are read half a cycle later, because the input bridge's threshold
# crossing adds about 60 ps to OUTPUT_DELAY.
SETTLED = HK_PHASE + 1.5 * HK_PERIOD
