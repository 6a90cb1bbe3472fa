# liberty, verilog and states come from the script that sources this one
read_liberty $liberty
read_verilog $verilog
link_design top

# each state's inputs by case analysis, then the instance's leakage column
foreach state $states {
    lassign $state when levels
    # a stored bit is set on the instance's output pin, since a case on the port does not reach the when string
    foreach {port level} $levels {
        if {[get_property [get_ports $port] direction] == "output"} {
            set_case_analysis $level [get_pins dut/$port]
        } else {
            set_case_analysis $level [get_ports $port]
        }
    }
    with_output_to_variable report {
        report_power -instances [get_cells dut] -digits 9
    }
    set row [lsearch -inline -regexp [split $report "\n"] {\sdut$}]
    if {[llength $row] != 5} {
        puts "no power row for dut in state $when"
        exit 1
    }
    puts "leakage $when [lindex $row 2]"
}
