# ----------------------------------------------------------------------------
# timing.tcl    corner timing and power of the routed logic
# ----------------------------------------------------------------------------

set run    $::env(FLOW_RUN)/results/sky130hd/sar_logic/base
set corner $::env(TIMING_CORNER)
set kit    $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# Liberty of each corner, as in the flow settings
set liberty [dict create \
    slow    $kit/sky130_fd_sc_hd__ss_n40C_1v60.lib \
    fast    $kit/sky130_fd_sc_hd__ff_100C_1v95.lib \
    typical $kit/sky130_fd_sc_hd__tt_025C_1v80.lib]

read_liberty [dict get $liberty $corner]
read_db $run/6_final.odb
set ::clock_tree_built 1
read_sdc [file dirname [info script]]/sar_logic.sdc
read_spef $run/6_final.spef

puts "=== corner $corner [file tail [dict get $liberty $corner]]"

# ----------------------------------------------------------------------------
# Power
# ----------------------------------------------------------------------------

# At 2 MS/s VALID pulses ten times in each 500 ns, so power sees its mean
# period of 50 ns, not the shortest cycle that timing uses. DEC changes at
# half the decisions, and the test and reset inputs are static.
if {$corner eq "typical"} {
  create_clock -name VALID -period 50.0 [get_ports valid]
  set_power_activity -input_ports [get_ports dec] -activity 0.5 -duty 0.5 -clock [get_clocks VALID]
  set_power_activity -input_ports [get_ports {rst_n tm tcode[*]}] -activity 0.0 -duty 1.0
  puts "=== activity EX_CLK 2 MHz, VALID 20 MHz mean (ten decisions a conversion), DEC 0.5 transitions a decision, RST_N TM TCODE static"
  puts "=== power"
  report_power -digits 6
  exit
}

# ----------------------------------------------------------------------------
# Slack
# ----------------------------------------------------------------------------

puts "=== setup"
report_worst_slack -max -digits 4
puts "=== hold"
report_worst_slack -min -digits 4

# ----------------------------------------------------------------------------
# Derate read-back
# ----------------------------------------------------------------------------

# The worst path of each check is reported with the derate and again without
# it, so the derate that the timing applied can be read from the two.
proc worst_path {delay} {
  set path [lindex [find_timing_paths -path_delay $delay -sort_by_slack -group_path_count 1] 0]
  return [list [get_property $path startpoint] [get_property $path endpoint]]
}

lassign [worst_path max] setup_start setup_end
lassign [worst_path min] hold_start hold_end
foreach state {derated plain} {
  if {$state eq "plain"} {
    unset_timing_derate
  }
  puts "=== late $state"
  report_checks -through $setup_start -to $setup_end -path_delay max -format full_clock_expanded -digits 9
  puts "=== early $state"
  report_checks -through $hold_start -to $hold_end -path_delay min -format full_clock_expanded -digits 9
}
read_sdc [file dirname [info script]]/sar_logic.sdc

# ----------------------------------------------------------------------------
# Logic delay
# ----------------------------------------------------------------------------

puts "=== logic delay"
report_checks -to [get_ports {sample clkc_req boost up[*] dn[*]}] -path_delay max -format end \
    -group_path_count 100 -endpoint_path_count 1 -digits 4

# CLKC_REQ follows the VALID pin through one gate, well ahead of the
# capacitor controls, and the testbenches carry the difference.
puts "=== request delay"
report_checks -from [get_ports valid] -to [get_ports clkc_req] -path_delay max -format end -digits 4

# ----------------------------------------------------------------------------
# Antennas
# ----------------------------------------------------------------------------

if {$corner eq "slow"} {
  puts "=== antenna"
  check_antennas
}
