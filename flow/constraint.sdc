# Timing constraints of tobline_seq: 50 MHz at both flow corners (ss_n40C_1v28, ff_n40C_1v56)
# with a 5 % derate. Times in ns, loads in pF (the kit's Liberty units).
#
# The flow's slow corner (-40 C, 1.28 V) is slower than the macro's slowest (0 C, 1.14 V): the
# kit's delay cell takes 2.4 ns in its Liberty against 1.4 ns on its SPICE at ss_cold. So the
# checks that bind the design's function are set as relations within a cycle (the strobe flops'
# same-cycle load, the read data's half cycle, the clear pulse's recovery), and the pins get
# the budgets of the pin timing table (access half 0 to 10 ns); the transistor benches time the
# sequencer at 1.14 V (design review R3).
current_design tobline_seq

set period 20.0
create_clock -name clk -period $period [get_ports CLK]
set_clock_uncertainty 0.1 [get_clocks clk]
set_clock_transition 0.2 [get_clocks clk]

# CLKS, the strobe flops' clock: CLK through the first delay cell (u_dly0); CLKD, which ends
# the clear pulse: CLK through both (u_dly0, u_dly1). Clocks of their own, so that the clock
# tree builder does not balance the chain away (it pads CLK's other sinks with delay buffers
# to match otherwise); their latency from CLK is the chain's, propagated.
create_generated_clock -name clks -source [get_ports CLK] -divide_by 1 [get_pins u_dly0/X]
create_generated_clock -name clkd -source [get_ports CLK] -divide_by 1 [get_pins u_dly1/X]

# 5 % on every delay, late paths slower and early ones faster, at both corners.
set_timing_derate -late 1.05
set_timing_derate -early 0.95

# Command inputs (CEN, WEN, A, D): from the pixel path's flops on the same clock, valid at
# most half a cycle after the rising edge and held at least 0.5 ns after it.
set cmd_in [get_ports {CEN WEN A[*] D[*]}]
set_input_delay -clock clk -max 10.0 $cmd_in
set_input_delay -clock clk -min 0.5 $cmd_in
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $cmd_in

# DOUT from the macro, captured into Q at the falling edge of a read: valid 8 ns after the
# rising edge (at ss_cold the strobes rise 3.5 ns after the edge, plan change C8, and the read
# takes about 5.4 ns more in the pattern benches, so 8.9 ns there; the flow's corners leave the
# macro out). After the falling edge DOUT changes
# only once RDE has fallen (the sense precharges then), and RDE comes from this block's own
# clock tree, which an input delay cannot follow: the hold of DOUT is therefore taken off
# here, so that the flow pads nothing on the read path, and tools/seq_flow.py judges it
# (flow/seq_report.tcl sets seq_judge_dout_hold) as the margin of RDE's fall over the Q flops' hold, from a DOUT that moves at the falling edge
# itself (input delay 0), at each corner.
set_input_delay -clock clk -max 8.0 [get_ports {DOUT[*]}]
set_input_delay -clock clk -clock_fall -min 0.0 -add_delay [get_ports {DOUT[*]}]
if { ![info exists ::seq_judge_dout_hold] } {
  set_false_path -hold -from [get_ports {DOUT[*]}]
}
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [get_ports {DOUT[*]}]

# RST_N is asynchronous and not timed: every flop it releases holds its reset value then
# (the command is idle while CLR is high), and the first synchroniser flop may go metastable
# by design; the second (CLR) resolves it.
set_false_path -from [get_ports RST_N]

# Outputs into the macro: each pin loads its driver with at most 10 fF (architecture), plus
# a short wire. The pins' rising and falling edges of the access half arrive within it (10 ns
# after the rising edge): RA, CA, DIN, CLE falling, CLR falling, and the strobes' rise. CLE
# rises and the strobes fall at the falling edge (reset and set by the clear pulse), within
# the restore half. The margin of RA, CA and DIN over the strobes' rise (decoder settle) is
# printed by tools/seq_flow.py for each corner. Q is for the next rising edge, leaving 2 ns to
# the logic downstream.
set macro_pins [get_ports {RA[*] CA[*] DIN[*] CLE DRN RDE WWLS RWLS CLR}]
set_load 0.015 $macro_pins
set_output_delay -clock clk -max [expr {$period - 10.0}] [get_ports {RA[*] CA[*] DIN[*] CLR}]
set_output_delay -clock clk -max [expr {$period - 10.0}] -fall [get_ports CLE]
set_output_delay -clock clk -max [expr {$period - 10.0}] -rise [get_ports {DRN RDE WWLS RWLS}]
set_output_delay -clock clk -max 0.0 -rise [get_ports CLE]
set_output_delay -clock clk -max 0.0 -fall [get_ports {DRN RDE WWLS RWLS}]
set_output_delay -clock clk -min 0.0 $macro_pins
set_load 0.010 [get_ports {Q[*]}]
set_output_delay -clock clk -max 2.0 [get_ports {Q[*]}]
set_output_delay -clock clk -min 0.0 [get_ports {Q[*]}]

# The strobe flops are clocked by CLKS, CLK delayed by one cell, and load the command latches
# (wr_l, rd_l, acc_l: transparent while CLK is low, closed at its rising edge). The latches'
# paths are ordinary checks: setup from their opening at CLK's fall (or their D's arrival
# through them) to the next CLKS edge, hold against the CLKS edge of the cycle before; and
# the latches' own hold at CLK's rise, against the clear flop's change at that edge
# (doc/plan-changes.md, C8).

# The clear pulse (fall_n) is released only by CLKD's fall with CLK low; CLK's rise cannot
# release it, since CLKD has been low for a quarter cycle then (that is the recovery check of
# CLKD's fall, which stays). So no path from CLK's rising edge ends at the flops' set and
# reset pins.
set_false_path -rise_from [get_clocks clk] -to [get_pins {u_cle/SET_B u_drn/RESET_B u_wwls/RESET_B u_rwls/RESET_B u_rde/RESET_B}]
