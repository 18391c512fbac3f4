# ctrl: timing constraints for the flow (flow/config.mk) and for the bench's own STA
# (flow/sta.tcl). ctrl is combinational and its pins are static: en and trim[4:0] are
# written once (trim in production, en at power-up) by a control register of the chip,
# and the outputs drive switch gates and the bias block's enable devices, which act over
# microseconds. No figure of the filter depends on these nanoseconds; the budget below is
# what a user of such a macro expects of static pins: a change reaches every output
# within one cycle of a 100 MHz control clock.
#   vclk: virtual clock, 10 ns (the chip's control-register clock, not a pin of ctrl)
#   inputs:  3 ns of it for the register's clock-to-output and the wire to the macro
#   outputs: 3 ns kept at the far end for the gate lines' wiring across the macro
#   so each pin-to-pin path through ctrl has 4 ns at the slow corner.
# The 0.1 pF on each output is the flow's own load, not the macro's: cell 1's C2 bank lines
# carry more (gb1_4, which drives two of the widest switches, the most), and the flow never
# sees the biquads' gates. The slack that the flow reports is therefore for 0.1 pF on each
# output. On transistors, with the whole macro as the load and the inputs driven as below,
# the path from trim4 to gb1_4 misses its 4 ns at ss -40 C 1.60 V, a supply below the
# specification's range, and meets it at ss 1.70 V (-40 C and 105 C). The inputs come from
# a minimum sky130_fd_sc_hd buffer.
# A 5 % on-chip-variation derate stands on every cell and net delay: late paths x 1.05,
# early paths x 0.95, at both corners (slow: ss -40 C 1.60 V; fast: ff -40 C 1.95 V).
current_design ctrl

create_clock -name vclk -period 10.0
set_input_delay 3.0 -clock vclk [all_inputs]
set_output_delay 3.0 -clock vclk [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X [all_inputs]
set_load 0.1 [all_outputs]

set_timing_derate -late 1.05
set_timing_derate -early 0.95
