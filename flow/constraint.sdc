# albanc_ctrl: timing constraints for the stock flow (flow/config.mk).
#
# The logic is combinational (no clock pin): CODE[2:0] and RST_N come from a register at the level
# above, S[2:0] and S_B[2:0] drive the gates of the R1 bank's transmission gates. A virtual clock,
# the clock of that register, times the path from the register through this logic to the bank.
current_design albanc_ctrl

# 10 ns: CODE changes only when the canceller is set up (quasi-static), and the line itself takes
# 40 ns to 5 us to recover from a code change (design review R12, the code-change mode run), so
# nothing asks for speed; 10 ns is the fastest register clock assumed at the level above (100 MHz),
# and the path (port buffer, gate, output driver: about 1 ns at slow) meets it with a wide margin.
set clk_period 10.0
create_clock -name vclk -period $clk_period

# Inputs: the register's clock-to-output and the wire to this block, 20% of the period at most and
# 0.2 ns at least; edges of 0.2 ns from that register's driver.
set in_max [expr 0.2 * $clk_period]
set in_min 0.2
set_input_delay -max $in_max -clock vclk [all_inputs]
set_input_delay -min $in_min -clock vclk [all_inputs]
set_input_transition 0.2 [all_inputs]

# Outputs: 20% of the period is left for the wire to the bank and its switches. The -min of 0
# makes hold a real check: every path must change after the edge that launched it (with the
# default, the -max value for both, hold would be met by 2 ns whatever the logic).
set out_max [expr 0.2 * $clk_period]
set_output_delay -max $out_max -clock vclk [all_outputs]
set_output_delay -min 0.0 -clock vclk [all_outputs]

# Loads: the R1 bank's switch gates (albanc_r1bank, L = 0.13 um, gate and overlaps about
# 1.7 fF/um; as in the header of the logic's schematic). S drives the PMOS, S_B the NMOS.
set_load 0.65  [get_ports {s[0]}]   ;# PMOS 380 um, dR segment
set_load 0.36  [get_ports {s[1]}]   ;# PMOS 211 um, 2dR segment
set_load 0.28  [get_ports {s[2]}]   ;# PMOS 165 um, 4dR segment
set_load 0.080 [get_ports {s_b[0]}] ;# NMOS 48 um
set_load 0.045 [get_ports {s_b[1]}] ;# NMOS 26 um
set_load 0.035 [get_ports {s_b[2]}] ;# NMOS 21 um

# Edges within 1 ns at every pin, so at the switch gates too, as the schematic's drivers give them
# (inv_8 on S0): the bank's code-change runs were simulated with such edges. Without this the flow
# leaves a buf_1 on S2 with 1.8 ns edges at slow, inside Liberty's 2.5 ns. Set on the design, not on
# the output ports: the resizer repairs a driver's limit, and only reports a port's.
set_max_transition 1.0 [current_design]

# On-chip variation: 5% on every delay, early paths faster and late paths slower.
set_timing_derate -early 0.95
set_timing_derate -late  1.05
