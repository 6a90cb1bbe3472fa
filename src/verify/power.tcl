# urrail power sets the library, netlist, input, ties, period, input transition and loads, in the library's units
read_liberty $env(URRAIL_LIBERTY)
read_verilog $env(URRAIL_NETLIST)
link_design $env(URRAIL_TOP)

# constraints
create_clock -name virtual -period $env(URRAIL_PERIOD)
set_input_transition $env(URRAIL_TRANSITION) [get_ports $env(URRAIL_INPUT)]
foreach {port load} $env(URRAIL_LOADS) {
    set_load $load [get_ports $port]
}

# the input rises and falls once in each clock period
set_power_activity -input_ports [get_ports $env(URRAIL_INPUT)] -activity 2 -duty 0.5

# OpenSTA gives a pin tied to a constant the default activity of an input, so each tie is set still at its level
foreach {pin level} $env(URRAIL_TIES) {
    set_power_activity -pins [get_pins $pin] -activity 0 -duty $level
}

# a pin at any other activity than these would not be the vectors that ngspice runs
foreach pin [get_pins */*] {
    set activity [get_property $pin activity]
    if {[lindex $activity 2] ni {propagated user}} {
        puts "error: [get_full_name $pin] has the activity $activity"
    }
}

# the units of the figures above, then the power in watts
puts "time_unit [format %.9g [sta::unit_scale time]]"
puts "capacitance_unit [format %.9g [sta::unit_scale capacitance]]"
report_power -digits 8
