set cell $::env(URRAIL_CELL)
set layouts $::env(URRAIL_LAYOUTS)
set run $::env(URRAIL_RUN)
set netlist $::env(URRAIL_NETLIST)

# load would make a new empty cell for a missing layout
if {![file exists [file join $layouts $cell.mag]]} {
    puts stderr "extract: no layout [file join $layouts $cell.mag]"
    exit 1
}

file mkdir $run
file mkdir [file dirname $netlist]
path search +$layouts
load $cell -dereference
select top cell

# magic writes .ext files beside the layout unless told otherwise
extract path $run
extract all

ext2spice lvs
ext2spice cthresh 0
ext2spice format ngspice
ext2spice -p $run -o [file join $run $cell.spice]

if {![file exists [file join $run $cell.spice]]} {
    puts stderr "extract: ext2spice wrote no netlist for $cell"
    exit 1
}

# capacitance in farads, from a value such as 0.0476f
proc farads {value} {
    set scale {a 1e-18 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    set suffix [string index $value end]
    if {[dict exists $scale $suffix]} {
        return [expr {[string range $value 0 end-1] * [dict get $scale $suffix]}]
    }
    return [expr {double($value)}]
}

proc by_pair_and_value {a b} {
    foreach index {0 1} {
        set order [string compare [lindex $a $index] [lindex $b $index]]
        if {$order != 0} { return $order }
    }
    set low [farads [lindex $a 2]]
    set high [farads [lindex $b 2]]
    if {$low < $high} { return -1 }
    if {$low > $high} { return 1 }
    return [string compare [lindex $a 2] [lindex $b 2]]
}

# Magic lists the capacitors in a different order from run to run and names them by position,
# so they are sorted by node pair and value and numbered again
set in [open [file join $run $cell.spice]]
set lines [split [read -nonewline $in] "\n"]
close $in
set head {}
set capacitors {}
set tail {}
foreach line $lines {
    if {[regexp {^C[0-9]+ (\S+) (\S+) (\S+)$} $line -> first second value]} {
        if {[llength $tail] > 0} {
            puts stderr "extract: the capacitors of $cell are not in one block: $line"
            exit 1
        }
        lappend capacitors [list $first $second $value]
    } elseif {[llength $capacitors] > 0 || [string match .ends* $line]} {
        lappend tail $line
    } else {
        lappend head $line
    }
}
set out [open $netlist.part w]
foreach line $head { puts $out $line }
set number 0
foreach capacitor [lsort -command by_pair_and_value $capacitors] {
    puts $out "C$number [join $capacitor { }]"
    incr number
}
foreach line $tail { puts $out $line }
close $out
file rename -force $netlist.part $netlist
quit -noprompt
