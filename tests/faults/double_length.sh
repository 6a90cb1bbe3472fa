set -eu

cell=$1
device=$2
netlist=build/netlists/$cell.spice
test -s "$netlist"

# this device's channel length doubled in the copy's netlist
awk -v device="$device" '
  $1 == device {
    for (i = 2; i <= NF; i++)
      if ($i ~ /^l=/) { $i = "l=" 2 * substr($i, 3); found = 1 }
  }
  { print }
  END { if (!found) { print "no l= on device " device > "/dev/stderr"; exit 1 } }
' "$netlist" > "$netlist.doubled"
mv "$netlist.doubled" "$netlist"
grep "^$device " "$netlist"
