# ----------------------------------------------------------------------------
# timing.tcl    OpenSTA of the routed logic at one Liberty set
# ----------------------------------------------------------------------------

foreach library $::env(GUMLOCK_LIBS) {
    read_liberty $library
}
read_verilog $::env(GUMLOCK_NETLIST)
link_design gumlock_logic

# The SDC propagates the clocks once the tree is built
set ::clock_tree_built 1
read_sdc $::env(GUMLOCK_SDC)
read_spef $::env(GUMLOCK_SPEF)

report_units
puts "ref2 period [get_property [get_clocks ref2] period]"
puts "cells [llength [get_cells *]]"

# ----------------------------------------------------------------------------
# Parasitics
# ----------------------------------------------------------------------------

# Drivers with no load have no net to annotate; each one is listed with its
# load count, so that only a loaded net without parasitics stops the bench.
with_output_to_variable annotation { report_parasitic_annotation -report_unannotated }
puts [string trimright $annotation]
foreach line [split $annotation "\n"] {
    set name [string trim $line]
    if {$name eq "" || [string match "Found *" $name]} continue
    if {[string first / $name] < 0} {
        set net [get_nets -quiet $name]
    } else {
        set net [[get_pins $name] net]
    }
    set loads 0
    if {$net ne "" && $net ne "NULL"} {
        foreach pin [get_pins -quiet -of_objects $net] {
            if {[get_property $pin direction] eq "input"} { incr loads }
        }
        foreach port [get_ports -quiet -of_objects $net] {
            if {[get_property $port direction] eq "output"} { incr loads }
        }
    }
    puts "unannotated driver $name loads $loads"
}

# ----------------------------------------------------------------------------
# Slacks or power
# ----------------------------------------------------------------------------

if {$::env(GUMLOCK_REPORT) eq "timing"} {
    set_timing_derate -early 0.95
    set_timing_derate -late 1.05
    report_worst_slack -max -digits 4
    report_worst_slack -min -digits 4
    report_tns -digits 4

    # Unclocked or unconstrained ends would pass with any slack
    with_output_to_variable checks { check_setup -verbose }
    puts "check_setup begin"
    if {[string trim $checks] ne ""} { puts [string trimright $checks] }
    puts "check_setup end"

    report_checks -path_delay max -group_path_count 3 -digits 3
    report_checks -path_delay min -group_path_count 3 -digits 3
} else {
    report_power -digits 4
}
