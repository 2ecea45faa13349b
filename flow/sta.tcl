# Laidra decode: worst slack of the routed decode at the slow and fast corners
# OpenSTA on the flow's final odb with its extracted parasitics (6_final.spef) and the project's
# constraints, which carry the 5% derate. Prints, for laidra.flowfig, the number of outputs, how
# many of them a constrained path reaches at each corner and check, and each worst slack in ns.
foreach var {RESULTS_DIR SLOW_LIB_FILES FAST_LIB_FILES SDC} {
  if { ![info exists ::env($var)] || $::env($var) == "" } {
    puts "sta: $var is not set"
    exit 1
  }
}
define_corners slow fast
foreach lib $::env(SLOW_LIB_FILES) { read_liberty -corner slow $lib }
foreach lib $::env(FAST_LIB_FILES) { read_liberty -corner fast $lib }
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(SDC)
read_spef $::env(RESULTS_DIR)/6_final.spef

set outputs [all_outputs]
puts "outputs = [llength $outputs]"
foreach corner {slow fast} {
  foreach {check delay} {setup max hold min} {
    set n 0
    foreach port $outputs {
      # find_timing_paths returns constrained paths only
      if { [llength [find_timing_paths -to $port -corner $corner -path_delay $delay]] > 0 } {
        incr n
      }
    }
    puts "timed $check $corner = $n"
    puts "slack $check $corner = [format %.4f [sta::worst_slack -corner $corner -$delay]]"
  }
}
foreach corner {slow fast} {
  report_checks -corner $corner -path_delay min_max -format full -digits 4
}
