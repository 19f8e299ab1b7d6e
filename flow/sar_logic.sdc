# ----------------------------------------------------------------------------
# sar_logic.sdc    timing constraints of the SAR logic
# ----------------------------------------------------------------------------

current_design sar_logic

# ----------------------------------------------------------------------------
# Clocks
# ----------------------------------------------------------------------------

# VALID has no fixed period. It gets the shortest decision cycle of the
# whole-circuit conversions at each corner (logic flow notes, section 1), and
# the flow, which holds both corners at once, takes the fast figure. DEC is
# given only the 0.3 ns lead that the dec_lead row holds at every corner,
# although the delay cell on VALID gives 0.43 ns at ff_hot and 1.03 ns at
# ss_cold.
set ex_clk_period 500.0
set dec_lead      0.3
if {[info exists ::env(TIMING_CORNER)] && $::env(TIMING_CORNER) in {slow typical}} {
  set valid_period 19.0
} else {
  set valid_period 8.0
}

create_clock -name EX_CLK -period $ex_clk_period [get_ports ex_clk]
create_clock -name VALID  -period $valid_period  [get_ports valid]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# ----------------------------------------------------------------------------
# On-chip variation
# ----------------------------------------------------------------------------

set_timing_derate -early 0.95 -cell_delay -net_delay
set_timing_derate -late  1.05 -cell_delay -net_delay

# ----------------------------------------------------------------------------
# Drivers and loads
# ----------------------------------------------------------------------------

# The analog core drives DEC and VALID through buf_1 and the chip drives the
# other inputs as the testbench does, through buf_2.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X [get_ports {dec valid}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {ex_clk rst_n tm tcode[*]}]

# Kit-cell input pins of adc_core at ss_cold, plus 5 fF of estimated wiring
set wire_load 0.005
set_load [expr {0.0016 + $wire_load}]          [get_ports sample]
set_load [expr {0.0013 + $wire_load}]          [get_ports clkc_req]
set_load [expr {2 * 0.0021 + $wire_load}]      [get_ports boost]
set_load [expr {0.0021 + 0.0019 + $wire_load}] [get_ports {up[*] dn[*]}]
set_load [expr {0.0019 + $wire_load}]          [get_ports {dout[*] done tdec}]

# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

# The chip changes RST_N, TM and TCODE between sampling edges.
set_input_delay [expr {$ex_clk_period / 2}] -clock EX_CLK [get_ports {rst_n tm tcode[*]}]

# DEC holds until the next decision, which follows at least 7.2 ns of
# settling after the capacitors switch (whole-circuit design notes, section 10).
set_input_delay -max [expr {$valid_period - $dec_lead}] -clock VALID [get_ports dec]
set_input_delay -min 7.2 -clock VALID [get_ports dec]

# ----------------------------------------------------------------------------
# Outputs
# ----------------------------------------------------------------------------

# Every control of the analog core must follow its EX_CLK or VALID edge within
# the logic's 6 ns of the conversion-time budget (design review, section 5).
# Each decision passes the logic twice, so at 6 ns a conversion at ss_cold
# takes about 252 ns against the 350 ns limit.
set logic_budget 6.0
set core_outputs [get_ports {sample clkc_req boost up[*] dn[*]}]
set_max_delay $logic_budget -from [get_clocks {EX_CLK VALID}] -to $core_outputs
set_max_delay $logic_budget -from [get_ports valid] -to [get_ports clkc_req]

# The chip reads DOUT, DONE and TDEC at the next sampling edge.
set_output_delay 0 -clock EX_CLK [get_ports {dout[*] done tdec}]

# ----------------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------------

# The VALID domain reads the start toggle at the first decision, which comes
# after the sampling phases and the first comparator clock, 33.3 ns after the
# sampling edge at ss_cold and 17.3 ns at ff_hot. One decision cycle is allowed.
set_max_delay $valid_period -from [get_clocks EX_CLK] -to [get_clocks VALID]

# The last VALID edge of a conversion comes at least 150 ns before the next
# sampling edge, so a change of the start toggle never meets a VALID edge.
set_false_path -hold -from [get_clocks EX_CLK] -to [get_clocks VALID]

# EX_CLK reads busy unsynchronised. A conversion ends at least 150 ns before
# the next sampling edge, and the first decision follows a sampling edge by
# the sampling phases, so no VALID edge comes near an EX_CLK edge.
set_max_delay 150 -from [get_clocks VALID] -to [get_clocks EX_CLK]
set_false_path -hold -from [get_clocks VALID] -to [get_clocks EX_CLK]

# VALID stays low from reset until a sampling edge starts a conversion, so the
# release of RST_N is never near a VALID edge.
set_false_path -from [get_ports rst_n] -to [get_clocks VALID]

# RST_N reaches SAMPLE only to hold it low through a reset, which lasts far
# longer than the logic delay.
set_false_path -from [get_ports rst_n] -to $core_outputs
