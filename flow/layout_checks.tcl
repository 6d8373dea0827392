# Run apart from the timing sessions: check_drc after extract_parasitics in
# one session reported about 1400 false violations on a clean route.
read_db $::env(FINAL_ODB)

# routing and antennas
drt::check_drc -output_file $::env(CHECKS_DIR)/drc.rpt
check_antennas -report_file $::env(CHECKS_DIR)/antenna.rpt
puts "antenna_violations = [ant::antenna_violation_count]"

# area and cells
set block [ord::get_db_block]
set micron [$block getDbUnitsPerMicron]
set die [$block getDieArea]
set core [$block getCoreArea]
puts "die_width_um = [expr {double([$die dx]) / $micron}]"
puts "die_height_um = [expr {double([$die dy]) / $micron}]"
puts "core_area_um2 = [expr {double([$core dx]) * [$core dy] / $micron / $micron}]"

set cells 0
set cell_area 0.0
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    if {[$master getType] in {CORE_SPACER CORE_WELLTAP}} {
        continue
    }
    incr cells
    set cell_area [expr {$cell_area + double([$master getWidth]) * [$master getHeight] / $micron / $micron}]
}
puts "cells = $cells"
puts "cell_area_um2 = $cell_area"
