# absolute paths, since the RC extraction moves into the run folder
set cell $::env(URRAIL_CELL)
set layouts [file normalize $::env(URRAIL_LAYOUTS)]
set run [file normalize $::env(URRAIL_RUN)]
set netlist [file normalize $::env(URRAIL_NETLIST)]
set rc_netlist ""
if {[info exists ::env(URRAIL_RC_NETLIST)] && $::env(URRAIL_RC_NETLIST) ne ""} {
    set rc_netlist [file normalize $::env(URRAIL_RC_NETLIST)]
    file delete -force $rc_netlist
}

# A test plants a mismatch by composing against another capacitance-only netlist.
set reference $netlist
if {[info exists ::env(URRAIL_RC_REFERENCE)]} {
    set reference [file normalize $::env(URRAIL_RC_REFERENCE)]
}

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

file delete -force [file join $run $cell.spice]
ext2spice lvs
ext2spice cthresh 0
ext2spice format ngspice
ext2spice -p $run -o [file join $run $cell.spice]

if {![file exists [file join $run $cell.spice]]} {
    puts stderr "extract: ext2spice wrote no netlist for $cell"
    exit 1
}

# value in base units, from one such as 0.0476f
proc base_value {value} {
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
    set low [base_value [lindex $a 2]]
    set high [base_value [lindex $b 2]]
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

proc fail {message} {
    puts stderr "extract: $message"
    exit 1
}

proc read_lines {path} {
    set in [open $path]
    set lines [split [read -nonewline $in] "\n"]
    close $in
    return $lines
}

# name, terminals, model and parameters of a device line
proc device {line} {
    set tokens [regexp -all -inline {\S+} $line]
    set nodes {}
    set parameters {}
    foreach token [lrange $tokens 1 end] {
        if {[regexp {^([^=]+)=(.*)$} $token -> key value]} {
            lappend parameters $key $value
        } else {
            lappend nodes $token
        }
    }
    return [dict create name [lindex $tokens 0] terminals [lrange $nodes 0 end-1] \
        model [lindex $nodes end] parameters $parameters]
}

# net of a node such as Y.t0, VPWR.n3 or a_113_47.t0, the last a subnode of a_113_47#
proc net_of {node nets} {
    if {![regexp {^(.+)\.[tn][0-9]+$} $node -> net]} { return $node }
    if {![dict exists $nets $net] && [dict exists $nets $net#]} { return $net# }
    return $net
}

proc renamed {node names} {
    if {[dict exists $names $node]} { return [dict get $names $node] }
    return $node
}

# preamble, .subckt line, body and the lines from .ends on
proc sections {path cell} {
    set preamble {}
    set subckt ""
    set body {}
    set tail {}
    foreach line [read_lines $path] {
        if {[llength $tail] > 0 || [string match .ends* $line]} {
            lappend tail $line
        } elseif {$subckt ne ""} {
            lappend body $line
        } elseif {[string match ".subckt *" $line]} {
            set subckt $line
        } else {
            lappend preamble $line
        }
    }
    if {$subckt eq "" || [llength $tail] == 0} {
        fail "$path holds no whole subcircuit of $cell"
    }
    return [list $preamble $subckt $body $tail]
}

# Magic's RC netlist splits a net's diffusion among its subnodes and adds every net's capacitance to VNB a second time,
# so its devices take the diffusion of the capacitance-only netlist and its capacitors are replaced by that netlist's.
# It also drops the node of each internal net that it splits, with the net's coupling capacitors, and names the
# subnodes without the net's trailing #, so the first subnode of such a net takes the net's name to hold the capacitors.
proc compose_rc {cell reference raw target} {
    lassign [sections $reference $cell] preamble subckt body tail
    lassign [sections $raw $cell] - raw_subckt raw_body -

    # ports
    if {[regexp -all -inline {\S+} $subckt] ne [regexp -all -inline {\S+} $raw_subckt]} {
        fail "the RC netlist of $cell lists other ports: $raw_subckt, against $subckt"
    }

    # capacitance-only devices and capacitors
    set devices {}
    set capacitors {}
    set nets {}
    foreach line $body {
        if {[string match X* $line]} {
            set found [device $line]
            dict set devices [dict get $found name] $found
            foreach net [dict get $found terminals] {
                dict set nets $net {}
            }
        } elseif {[regexp {^C[0-9]+ (\S+) (\S+) \S+$} $line -> first second]} {
            lappend capacitors $line
            dict set nets $first {}
            dict set nets $second {}
        } else {
            fail "unexpected line in the capacitance-only netlist of $cell: $line"
        }
    }

    # RC devices and resistors
    set raw_devices {}
    set resistors {}
    set resistor_nodes {}
    foreach line $raw_body {
        if {[string match X* $line]} {
            set found [device $line]
            dict set raw_devices [dict get $found name] $found
        } elseif {[regexp {^R[0-9]+ (\S+) (\S+) (\S+)$} $line -> first second value]} {
            lappend resistors [list $first $second $value]
            dict set resistor_nodes $first {}
            dict set resistor_nodes $second {}
        } elseif {![string match C* $line]} {
            fail "unexpected line in the RC netlist of $cell: $line"
        }
    }
    foreach name [dict keys $raw_devices] {
        if {![dict exists $devices $name]} {
            fail "device $name of $cell is in the RC netlist only"
        }
    }

    # devices against the capacitance-only netlist
    dict for {name wanted} $devices {
        if {![dict exists $raw_devices $name]} {
            fail "device $name of $cell is missing from the RC netlist"
        }
        set found [dict get $raw_devices $name]
        if {[dict get $found model] ne [dict get $wanted model]} {
            fail "device $name of $cell is [dict get $found model] in the RC netlist and [dict get $wanted model] in the capacitance-only netlist"
        }
        set terminals [dict get $found terminals]
        if {[llength $terminals] != [llength [dict get $wanted terminals]]} {
            fail "device $name of $cell has [llength $terminals] terminals in the RC netlist and [llength [dict get $wanted terminals]] in the capacitance-only netlist"
        }
        foreach node $terminals net [dict get $wanted terminals] {
            if {[net_of $node $nets] ne $net} {
                fail "device $name of $cell has terminal $node in the RC netlist where the capacitance-only netlist has $net"
            }
            if {$node ne $net && ![dict exists $resistor_nodes $node]} {
                fail "terminal $node of device $name of $cell is on no resistor"
            }
        }
        set parameters [dict get $found parameters]
        set whole [dict get $wanted parameters]
        if {[lsort [dict keys $parameters]] ne [lsort [dict keys $whole]]} {
            fail "device $name of $cell has parameters [dict keys $parameters] in the RC netlist and [dict keys $whole] in the capacitance-only netlist"
        }
        dict for {key value} $parameters {
            if {$key ni {ad as pd ps} && $value ne [dict get $whole $key]} {
                fail "device $name of $cell has $key=$value in the RC netlist and $key=[dict get $whole $key] in the capacitance-only netlist"
            }
        }
    }

    # subnodes by net
    set nodes $resistor_nodes
    foreach port [lrange [regexp -all -inline {\S+} $subckt] 2 end] {
        dict set nodes $port {}
    }
    dict for {name found} $raw_devices {
        foreach node [dict get $found terminals] {
            dict set nodes $node {}
        }
    }
    set subnodes {}
    foreach node [dict keys $nodes] {
        set net [net_of $node $nets]
        if {![dict exists $nets $net]} {
            fail "node $node of the RC netlist of $cell is on no net of the capacitance-only netlist"
        }
        if {$node ne $net} {
            dict lappend subnodes $net $node
        }
    }

    # a node for every net
    set names {}
    foreach net [dict keys $nets] {
        if {[dict exists $nodes $net]} continue
        if {![dict exists $subnodes $net]} {
            fail "net $net of $cell has capacitance but no node in the RC netlist"
        }
        dict set names [lindex [lsort [dict get $subnodes $net]] 0] $net
    }

    set out [open $target.part w]
    foreach line $preamble { puts $out $line }
    puts $out $subckt
    dict for {name wanted} $devices {
        set found [dict get $raw_devices $name]
        set fields [list $name]
        foreach node [dict get $found terminals] {
            lappend fields [renamed $node $names]
        }
        lappend fields [dict get $found model]
        dict for {key value} [dict get $found parameters] {
            if {$key in {ad as pd ps}} {
                set value [dict get $wanted parameters $key]
            }
            lappend fields $key=$value
        }
        puts $out [join $fields { }]
    }
    set renamed_resistors {}
    foreach resistor $resistors {
        lassign $resistor first second value
        lappend renamed_resistors [list [renamed $first $names] [renamed $second $names] $value]
    }
    set number 0
    foreach resistor [lsort -command by_pair_and_value $renamed_resistors] {
        puts $out "R$number [join $resistor { }]"
        incr number
    }
    foreach line $capacitors { puts $out $line }
    foreach line $tail { puts $out $line }
    close $out
    file rename -force $target.part $target
}

if {$rc_netlist ne ""} {
    file mkdir [file dirname $rc_netlist]
    set raw [file join $run $cell.rc.spice]
    file delete -force $raw
    extract do resistance
    extract all

    # ext2sim writes its .sim and .nodes files into the working folder, so the run folder is made the working folder.
    cd $run
    ext2sim labels on
    ext2sim
    extresist tolerance 10
    extresist all

    ext2spice lvs
    ext2spice cthresh 0
    ext2spice extresist on
    ext2spice format ngspice
    ext2spice -p $run -o $raw
    if {![file exists $raw]} {
        fail "ext2spice wrote no RC netlist for $cell"
    }
    compose_rc $cell $reference $raw $rc_netlist
}
quit -noprompt
