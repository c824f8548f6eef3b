read_db $::env(CAL_FSM_RESULTS)/6_final.odb

# size
set block [ord::get_db_block]
set micron [expr {double([$block getDbUnitsPerMicron])}]
set die [$block getDieArea]
set core [$block getCoreArea]
puts [format "die_um %.3f %.3f" [expr {[$die dx] / $micron}] [expr {[$die dy] / $micron}]]
puts [format "core_um %.3f %.3f" [expr {[$core dx] / $micron}] [expr {[$core dy] / $micron}]]

# cells
set counts [dict create all 0 fill 0 tap 0]
foreach inst [$block getInsts] {
    dict incr counts all
    switch [[$inst getMaster] getType] {
        CORE_SPACER { dict incr counts fill }
        CORE_WELLTAP { dict incr counts tap }
    }
}
puts "cells [dict get $counts all] fill [dict get $counts fill] tap [dict get $counts tap]"

# antennas on the final layout
set nets [check_antennas -report_file $::env(CAL_FSM_ANTENNAS)]
puts "antenna_nets $nets"
