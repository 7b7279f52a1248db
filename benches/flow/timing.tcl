# sta -exit timing.tcl, with FLOW_LIBS, FLOW_NETLIST, FLOW_SPEF and FLOW_SDC set

foreach library $::env(FLOW_LIBS) {
    read_liberty $library
}
read_verilog $::env(FLOW_NETLIST)
link_design napec_ctrl
read_spef $::env(FLOW_SPEF)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

# Drivers with no load (unread write data bits, unused adder outputs, the tree's dummy loads) have
# no wire, so only a loaded driver without parasitics counts.
puts "== annotation"
with_output_to_variable annotation {
    report_parasitic_annotation -report_unannotated
}
set loaded 0
set unknown 0
foreach line [split $annotation "\n"] {
    set name [string trim $line]
    if {[string match "Found *" $name]} {
        puts $name
        continue
    }
    if {$name eq ""} {
        continue
    }
    set driver [get_pins -quiet $name]
    if {$driver ne ""} {
        set net [get_nets -quiet -of_objects $driver]
        # a pin on no net drives nothing
        if {$net eq "" || $net eq "NULL"} {
            continue
        }
    } else {
        set net [get_nets -quiet $name]
        # a name that is neither a pin nor a net is a line this loop cannot read
        if {$net eq "" || $net eq "NULL"} {
            incr unknown
            puts "unannotated_unknown $name"
            continue
        }
    }
    if {[llength [get_pins -quiet -of_objects $net -filter "direction == input"]] > 0} {
        incr loaded
        puts "unannotated_loaded_driver $name"
    }
}
puts "unannotated_loaded_drivers $loaded"
puts "unannotated_unknown_names $unknown"

puts "== constraints"
check_setup -verbose

puts "== setup"
report_checks -path_delay max -group_path_count 1 -digits 3

puts "== hold"
report_checks -path_delay min -group_path_count 1 -digits 3

puts "== worst"
puts "worst_setup [sta::format_time [sta::worst_slack_cmd max] 3]"
puts "worst_hold [sta::format_time [sta::worst_slack_cmd min] 3]"
puts "cells [llength [get_cells *]]"
puts "registers [llength [all_registers]]"
puts "== end"
