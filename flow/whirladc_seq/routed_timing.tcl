# Routed timing of the sequencer

# Load both corners and the routed design
define_corners slow fast
foreach lib $::env(SLOW_LIB_FILES) {
  read_liberty -corner slow $lib
}
foreach lib $::env(FAST_LIB_FILES) {
  read_liberty -corner fast $lib
}
read_db $::env(ROUTED_ODB)
read_sdc $::env(SEQ_SDC)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Extract the routed wires
# The kit's rules hold one process corner, so the one extraction is read at both corners.
extract_parasitics -ext_model_file $::env(RCX_RULES)
write_spef $::env(ROUTED_SPEF)
read_spef -corner slow $::env(ROUTED_SPEF)
read_spef -corner fast $::env(ROUTED_SPEF)
report_parasitic_annotation -report_unannotated

# Report the worst paths and slacks at each corner
foreach corner {slow fast} {
  report_checks -path_delay max -scenes $corner -format full_clock_expanded -digits 3
  report_checks -path_delay min -scenes $corner -format full_clock_expanded -digits 3
  foreach {check min_max} {setup -max hold -min} {
    set slack [worst_slack $min_max -corner $corner]
    # An unconstrained design reports an infinite slack, which must not pass
    if { ![string is double -strict $slack] || abs($slack) > 1e6 } {
      error "routed_timing: no $check slack at $corner ($slack)"
    }
    puts "routed_timing: $corner $check [format %.4f $slack]"
  }
}
