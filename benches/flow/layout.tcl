# openroad -exit layout.tcl, with FLOW_ODB set

read_db $::env(FLOW_ODB)
set block [ord::get_db_block]
set dbu [expr {double([$block getDbUnitsPerMicron])}]

# core
set core [$block getCoreArea]
puts "layout core_width_um [expr {[$core dx] / $dbu}]"
puts "layout core_height_um [expr {[$core dy] / $dbu}]"

# cells
# Fillers, decaps, well taps and end caps are left out. Tie cells stay, since each register's
# unused set pin has its own.
set logic_area 0.0
set logic_cells 0
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    set type [$master getType]
    if {$type in {CORE_SPACER CORE_WELLTAP} || [string match ENDCAP* $type]} {
        continue
    }
    incr logic_cells
    set logic_area [expr {$logic_area + [$master getWidth] * [$master getHeight] / $dbu / $dbu}]
}
puts "layout logic_cells $logic_cells"
puts "layout logic_area_um2 $logic_area"

# opens
# A signal net with two or more pins and no wire was left unrouted.
set unrouted 0
foreach net [$block getNets] {
    if {[$net getSigType] in {POWER GROUND}} {
        continue
    }
    set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
    if {$pins >= 2 && [$net getWire] eq "NULL"} {
        incr unrouted
        puts "layout unrouted_net [$net getName]"
    }
}
puts "layout unrouted_nets $unrouted"
puts "layout end"
