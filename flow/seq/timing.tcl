# routing check and timing of the routed sequencer
set platform $::env(PLATFORM_DIR)
set build $::env(SEQ_BUILD)

# one library a corner
define_corners slow fast
read_liberty -corner slow $platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
read_db $::env(SEQ_ODB)
read_sdc $::env(SEQ_SDC)
set_propagated_clock [all_clocks]

# detailed-route violations
if { ![file exists $::env(SEQ_DRC)] } {
  error "no detailed-route report at $::env(SEQ_DRC)"
}
set report [open $::env(SEQ_DRC)]
set drc [regexp -all -line {^\s*violation type:} [read $report]]
close $report

# signal nets left without wires
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if { [$net getSigType] in {POWER GROUND} } {
    continue
  }
  if { [llength [$net getITerms]] + [llength [$net getBTerms]] < 2 } {
    continue
  }
  if { [$net getWire] eq "NULL" } {
    incr unrouted
  }
}

# antenna rule
set antenna [check_antennas]

puts "drc $drc, unrouted $unrouted, antenna $antenna"

# Parasitics come from the platform's extraction rules, raised 11 % for the slow corner and lowered 11 % for the fast
# one, the spread of the kit's own RC corners about nominal.
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $platform/rcx_patterns.rules
adjust_rc -res_factor 1.11 -cc_factor 1.11 -gndc_factor 1.11
write_spef $build/seq_slow.spef
adjust_rc -res_factor [expr {0.89 / 1.11}] -cc_factor [expr {0.89 / 1.11}] -gndc_factor [expr {0.89 / 1.11}]
write_spef $build/seq_fast.spef
read_spef -corner slow $build/seq_slow.spef
read_spef -corner fast $build/seq_fast.spef

# worst slack at each corner
set setup_worst 1e30
set hold_worst 1e30
foreach corner {slow fast} {
  set setup [sta::worst_slack -max -corner $corner]
  set hold [sta::worst_slack -min -corner $corner]
  if { abs($setup) > 1e6 || abs($hold) > 1e6 } {
    error "no timed path at the $corner corner"
  }
  puts [format "%s: setup slack %.3f ns, hold slack %.3f ns" $corner $setup $hold]
  set setup_worst [expr {min($setup_worst, $setup)}]
  set hold_worst [expr {min($hold_worst, $hold)}]
  report_checks -path_delay max -corner $corner -format full_clock_expanded -fields {slew cap} -digits 3
  report_checks -path_delay min -corner $corner -format full_clock_expanded -fields {slew cap} -digits 3
}
check_setup -verbose

puts "route_violations = [expr {$drc + $unrouted + $antenna}]"
puts [format "setup_slack_ns = %.3f" $setup_worst]
puts [format "hold_slack_ns = %.3f" $hold_worst]
