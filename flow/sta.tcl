# A routed logic block at one corner

read_db $::env(STA_ODB)
foreach lib $::env(STA_LIBERTY) {
    read_liberty $lib
}
read_sdc $::env(STA_SDC)
read_spef $::env(STA_SPEF)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

puts "== check_setup"
check_setup -verbose

puts "== setup"
report_checks -path_delay max -group_path_count 10000 -endpoint_path_count 1 -digits 4

puts "== hold"
report_checks -path_delay min -group_path_count 10000 -endpoint_path_count 1 -digits 4

# Cells other than fill (LEF class CORE SPACER). The platform has no tap cells.
puts "== layout"
set block [ord::get_db_block]
set cells 0
set fill 0
foreach inst [$block getInsts] {
    if {[[$inst getMaster] getType] eq "CORE_SPACER"} {
        incr fill
    } else {
        incr cells
    }
}
set dbu [$block getDbUnitsPerMicron]
set die [$block getDieArea]
set core [$block getCoreArea]
puts "cells $cells"
puts "fill $fill"
puts "die [expr {double([$die dx]) / $dbu}] [expr {double([$die dy]) / $dbu}]"
puts "core [expr {double([$core dx]) / $dbu}] [expr {double([$core dy]) / $dbu}]"

puts "== antennas"
check_antennas

puts "== end"
