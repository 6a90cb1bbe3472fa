set -eu

urrail=$1
config=tests/cases/hot.toml
build=build/tests/hot
cell=sky130_fd_sc_hd__inv_1
rm -rf "$build"
mkdir -p "$build/runs"

URRAIL_CELL=$cell URRAIL_LAYOUTS=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/mag URRAIL_RUN=$build/runs/extract \
  URRAIL_NETLIST=$build/netlists/$cell.spice URRAIL_RC_NETLIST=$build/netlists/rc/$cell.spice \
  magic -dnull -noconsole -rcfile "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc" extract/extract.tcl \
  > "$build/runs/magic.log" 2>&1 < /dev/null

"$urrail" --config $config characterise --cell $cell
# the arcs of no cell, since the sample of hot.toml is empty
"$urrail" --config $config --arcs sample write
"$urrail" --config $config --arcs sample verify --cell $cell > "$build/verify.txt" || { cat "$build/verify.txt"; exit 1; }

# every written file is marked as extrapolated
for lib in "$build"/candidate/sky130_fd_sc_hd__tt_150C_1v44.lib "$build"/candidate/sky130_fd_sc_hd__tt_150C_1v98.lib; do
  head -5 "$lib" | grep -q 'extrapolated: 150 C lies outside' || { echo "$lib is not marked"; exit 1; }
done
grep -q '^range extrapolated: 150 C lies outside' "$build/candidate/rail/$cell.rail" || { echo "rail table is not marked"; exit 1; }
for report in unseen_voltages liberty_corners kit_leakage playback; do
  grep -q 'extrapolated' "$build/reports/$cell/$report.md" || { echo "$report is not marked"; exit 1; }
done
grep -q 'temperature : 150' "$build/candidate/sky130_fd_sc_hd__tt_150C_1v80.lib"
echo "150 C accepted and marked as extrapolated"
