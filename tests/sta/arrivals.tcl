# the test sets the library, the mapped netlist and its top module
read_liberty $env(URRAIL_LIBERTY)
read_verilog $env(URRAIL_NETLIST)
link_design $env(URRAIL_TOP)

# constraints, in the library's units
create_clock -name virtual -period 1000
set_input_delay 0 -clock virtual [all_inputs]
set_output_delay 0 -clock virtual [all_outputs]
set_input_transition 0.05 [all_inputs]
set_load 0.005 [all_outputs]

# the latest arrival at each output bit, or none where no path reaches it
set unit [sta::unit_scale time]
puts "outputs [llength [all_outputs]]"
foreach port [all_outputs] {
    set ends [find_timing_paths -to $port -path_delay max]
    if {[llength $ends] == 0} {
        puts "arrival [get_full_name $port] none"
        continue
    }
    set points [get_property [lindex $ends 0] points]
    puts [format "arrival %s %.9g %d" [get_full_name $port] [expr {[[lindex $points end] arrival] / $unit}] \
              [llength $points]]
}
