set -eu

folder=build/tests/extract_repeat
cell=sky130_fd_sc_hd__inv_1
rm -rf "$folder"
mkdir -p "$folder"

for run in 1 2 3 4 5; do
  URRAIL_CELL=$cell URRAIL_LAYOUTS=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/mag \
    URRAIL_RUN=$folder/run$run URRAIL_NETLIST=$folder/$run.spice URRAIL_RC_NETLIST=$folder/rc/$run.spice \
    magic -dnull -noconsole -rcfile "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc" extract/extract.tcl \
    > "$folder/magic$run.log" 2>&1 < /dev/null
  grep -q '^C0 ' "$folder/$run.spice"
  grep -q '^R0 ' "$folder/rc/$run.spice"
done

for run in 2 3 4 5; do
  cmp "$folder/1.spice" "$folder/$run.spice" || { echo "extraction $run differs from the first"; exit 1; }
  cmp "$folder/rc/1.spice" "$folder/rc/$run.spice" || { echo "RC extraction $run differs from the first"; exit 1; }
done

# capacitors and resistors numbered from 0 in order of node pair and value
LC_ALL=C awk '/^C[0-9]+ / { if ($1 != "C" n) { print "misnumbered " $0; exit 1 } n++; key = $2 " " $3; if (key < last) { print "unsorted " $0; exit 1 } last = key }' n=0 "$folder/1.spice"
LC_ALL=C awk '/^R[0-9]+ / { if ($1 != "R" n) { print "misnumbered " $0; exit 1 } n++; key = $2 " " $3; if (key < last) { print "unsorted " $0; exit 1 } last = key }' n=0 "$folder/rc/1.spice"
echo "five extractions of $cell are identical: $(sha256sum "$folder/1.spice" | cut -c1-16), with resistance $(sha256sum "$folder/rc/1.spice" | cut -c1-16)"
