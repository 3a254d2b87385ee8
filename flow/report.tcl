# openroad side of the flow bench: one session per call, figures as "name = value"
set results $::env(FLOW_RESULTS)
read_db $results/6_final.odb

if {$::env(REPORT_STEP) eq "layout"} {
  set block [ord::get_db_block]
  puts "antenna = [check_antennas]"

  # Signal nets with two or more pins and no wire at all
  set unrouted 0
  foreach net [$block getNets] {
    if {[$net getSigType] in {POWER GROUND}} continue
    set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
    if {$pins >= 2 && [$net getWire] eq "NULL"} {
      puts "unrouted net: [$net getName]"
      incr unrouted
    }
  }
  puts "unrouted = $unrouted"

  # Logic cells and fill
  set cells 0
  set fill 0
  set area 0.0
  foreach inst [$block getInsts] {
    set master [$inst getMaster]
    if {[regexp {^sg13g2_(fill|decap)_} [$master getName]]} {
      incr fill
      continue
    }
    incr cells
    set area [expr {$area + [$master getWidth] * [$master getHeight]}]
  }
  set dbu [$block getDbUnitsPerMicron]
  set die [$block getDieArea]
  puts "cells = $cells"
  puts "fill_cells = $fill"
  puts [format "area_um2 = %.2f" [expr {$area / $dbu / $dbu}]]
  puts [format "die_um2 = %.2f" [expr {[$die dx] * [$die dy] / double($dbu) / $dbu}]]
  exit
}

# Timing at one corner, with that corner's Liberty alone
read_liberty $::env(REPORT_LIB)
read_sdc $::env(REPORT_SDC)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
read_spef $results/6_final.spef

report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3

# Drivers that the SPEF leaves out
sta::redirect_string_begin
report_parasitic_annotation
set annotation [sta::redirect_string_end]
if {![regexp {Found (\d+) unannotated drivers} $annotation -> unannotated]} {
  error "no parasitic annotation report: $annotation"
}
puts "unannotated = $unannotated"
puts [format "setup = %.4f" [sta::worst_slack -max]]
puts [format "hold = %.4f" [sta::worst_slack -min]]
