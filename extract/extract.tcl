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
file rename -force [file join $run $cell.spice] $netlist
quit -noprompt
