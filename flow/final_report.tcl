# ============================================================================
# final_report.tcl -- per-corner timing, power and size after routing
# ============================================================================
# Runs in the flow's final session, on the extracted parasitics and with the
# constraints as the flow carries them.
set report_file $::env(REPORTS_DIR)/6_seacross.rpt
set constraint_file $::env(REPORTS_DIR)/6_seacross.sdc
set stream [open $report_file w]

proc section {stream title} {
  puts $stream "== $title"
  flush $stream
}

# ----------------------------------------------------------------------------
# Timing at each corner
# ----------------------------------------------------------------------------
foreach corner $::env(CORNERS) {
  section $stream "setup $corner"
  close $stream
  report_checks -path_delay max -scenes $corner -format slack_only -digits 3 >> $report_file
  set stream [open $report_file a]

  section $stream "hold $corner"
  close $stream
  report_checks -path_delay min -scenes $corner -format slack_only -digits 3 >> $report_file
  set stream [open $report_file a]
}

# ----------------------------------------------------------------------------
# Power at typical
# ----------------------------------------------------------------------------
section $stream "power typ"
close $stream
report_power -scene typ >> $report_file
set stream [open $report_file a]

# ----------------------------------------------------------------------------
# Size
# ----------------------------------------------------------------------------
set block [ord::get_db_block]
set micron [$block getDbUnitsPerMicron]
set core [$block getCoreArea]
set core_area [expr {double([$core dx]) * [$core dy] / $micron / $micron}]

set cells 0
set cell_area 0.0
foreach instance [$block getInsts] {
  set master [$instance getMaster]
  if {[$master isFiller] || [$master getType] in {CORE_WELLTAP CORE_ANTENNACELL ENDCAP}} {
    continue
  }
  incr cells
  set cell_area [expr {$cell_area + double([$master getWidth]) * [$master getHeight] / $micron / $micron}]
}

section $stream "size"
puts $stream [format "core_area_um2 %.3f" $core_area]
puts $stream [format "cell_area_um2 %.3f" $cell_area]
puts $stream "cells $cells"
puts $stream "flops [llength [all_registers -edge_triggered -cells]]"
close $stream

# The derates are read back from the session, not from the source SDC.
write_sdc -no_timestamp $constraint_file
