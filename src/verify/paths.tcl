# urrail paths sets the library, netlist, ports, input transition and load, in the library's units
set input $env(URRAIL_INPUT)
set output $env(URRAIL_OUTPUT)
read_liberty $env(URRAIL_LIBERTY)
read_verilog $env(URRAIL_NETLIST)
link_design $env(URRAIL_TOP)

# constraints
create_clock -name virtual -period 1000
set_input_delay 0 -clock virtual [get_ports $input]
set_output_delay 0 -clock virtual [get_ports $output]
set_input_transition $env(URRAIL_TRANSITION) [get_ports $input]
set_load $env(URRAIL_LOAD) [get_ports $output]

# every point of the path from each edge at the input, in the library's time unit
set unit [sta::unit_scale time]
puts "time_unit [format %.9g $unit]"
foreach edge {rise fall} {
    set ends [find_timing_paths -${edge}_from [get_ports $input] -to [get_ports $output] -path_delay max]
    if {[llength $ends] != 1} {
        puts "error: [llength $ends] paths from a $edge at $input to $output"
        exit 1
    }
    puts "path $edge"
    foreach point [get_property [lindex $ends 0] points] {
        set pin [get_property $point pin]
        set point_edge [expr {[$point edge] eq "^" ? "rise" : "fall"}]
        # a pin has two vertices only where it is bidirectional, which no chain's pin is
        set slew [[lindex [$pin vertices] 0] slew $point_edge max]
        puts [format "point %s %s %.9g %.9g" [get_full_name $pin] $point_edge \
                  [expr {[$point arrival] / $unit}] [expr {$slew / $unit}]]
    }
}
