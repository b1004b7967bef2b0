# ----------------------------------------------------------------------------
# constraint.sdc    clocks, ports and crossings of gumlock_logic
# ----------------------------------------------------------------------------

# asap7 units: ps and fF
current_design gumlock_logic

set ref2_period  3200
set fdiv_period  3200
set port_share   0.2

# ----------------------------------------------------------------------------
# Clocks
# ----------------------------------------------------------------------------

create_clock -name ref2 -period $ref2_period [get_ports ref2]
create_clock -name fdiv -period $fdiv_period [get_ports fdiv]

# Read again after the tree is built, which propagates both clocks
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

set register_inputs [get_ports {reg_write reg_address[*] reg_wdata[*]}]

set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs]
set_load 2.0 [all_outputs]

set_input_delay  [expr {$ref2_period * $port_share}] -clock ref2 $register_inputs
set_output_delay [expr {$ref2_period * $port_share}] -clock ref2 [all_outputs]

# The sampler's decisions come from the bang-bang pump's flops, which are
# clocked by the reference's pulses and so locked to ref2. They are timed
# against ref2 rather than bounded as a crossing. early_a changes after the
# falling ref2 edge and early_b after the rising one, each at most a port
# share late. Hold assumes a change at the edge itself.
set_input_delay -max [expr {$ref2_period * $port_share}] -clock ref2 -clock_fall [get_ports early_a]
set_input_delay -min 0 -clock ref2 -clock_fall [get_ports early_a]
set_input_delay -max [expr {$ref2_period * $port_share}] -clock ref2 [get_ports early_b]
set_input_delay -min 0 -clock ref2 [get_ports early_b]

# The pin reset asserts asynchronously and is released through the two-flop
# synchroniser of each domain, whose first stage may go metastable safely.
# Its recovery and removal against either clock mean nothing, so the path
# keeps only a bound of half a period, which reaches both synchronisers.
set_input_delay 0 -clock ref2 [get_ports rst_n]
set_max_delay [expr {$ref2_period / 2}] -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# ----------------------------------------------------------------------------
# Crossings between ref2 and fdiv
# ----------------------------------------------------------------------------

# The two clocks are asynchronous, so no edge of one is timed against the
# other. Each crossing keeps a bound on its data path instead: the Gray
# counts change half a period from the edge that samples them in lock, so
# every crossing path is held to half a period, clock latency aside.
set_max_delay [expr {$fdiv_period / 2}] -ignore_clock_latency \
    -from [get_clocks fdiv] -to [get_clocks ref2]
set_max_delay [expr {$ref2_period / 2}] -ignore_clock_latency \
    -from [get_clocks ref2] -to [get_clocks fdiv]

# Asynchronous clocks have no hold relation; the synchronisers take
# whatever value arrives.
set_false_path -hold -from [get_clocks fdiv] -to [get_clocks ref2]
set_false_path -hold -from [get_clocks ref2] -to [get_clocks fdiv]
