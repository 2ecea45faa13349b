# Laidra decode: timing constraints for the stock flow
# The code pins are static (tied in the chip), so no real path runs through the decode. It is
# still timed as if a core register set the code on the 20 Mb/s data path's bit clock, the
# hardest use it could see: the code must reach the pre-driver within one 50 ns bit, after the
# core's launch and wiring to the pad ring (20 ns) and before the pre-driver and output stage need
# it (25 ns: A to PAD is budgeted at 10 ns into 10 pF, and the pad must settle within 10% of its
# rail by the bit's end). That leaves the decode 5 ns; its one gate level takes about 1.2 ns at the
# slow corner, derate included.
# Hold: the earliest a code can change is a register's clock-to-out (0.3 ns); the pre-driver
# samples nothing, so the outputs need no hold time.
current_design laidra_decode

set period 50.0
create_clock -name vclk -period $period

set_input_delay -max 20.0 -clock vclk [all_inputs]
set_input_delay -min 0.3 -clock vclk [all_inputs]
set_output_delay -max 25.0 -clock vclk [all_outputs]
set_output_delay -min 0.0 -clock vclk [all_outputs]

# a minimum core cell drives the code pins; each enable drives four 0.84 um gates of its group's
# pre-driver logic (about 5 fF) and its wire: 10 fF
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# 5% derate: late paths 5% slower, early paths 5% faster, at both corners
set_timing_derate -late 1.05
set_timing_derate -early 0.95
