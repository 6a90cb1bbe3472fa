set -eu

stamp=$(mktemp)
trap 'rm -f "$stamp"' EXIT
sleep 1
folder=build/tests/extract_clean
rm -rf "$folder"

URRAIL_CELL=sky130_fd_sc_hd__inv_1 URRAIL_LAYOUTS=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/mag \
  URRAIL_RUN=$folder/run URRAIL_NETLIST=$folder/sky130_fd_sc_hd__inv_1.spice \
  URRAIL_RC_NETLIST=$folder/rc/sky130_fd_sc_hd__inv_1.spice \
  magic -dnull -noconsole -rcfile "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc" extract/extract.tcl \
  > "$folder.log" 2>&1 < /dev/null

test -s "$folder/sky130_fd_sc_hd__inv_1.spice"
grep -q '^.subckt sky130_fd_sc_hd__inv_1 ' "$folder/sky130_fd_sc_hd__inv_1.spice"
test -s "$folder/run/sky130_fd_sc_hd__inv_1.ext"
grep -q '^.subckt sky130_fd_sc_hd__inv_1 ' "$folder/rc/sky130_fd_sc_hd__inv_1.spice"
test -s "$folder/run/sky130_fd_sc_hd__inv_1.res.ext"
test -s "$folder/run/sky130_fd_sc_hd__inv_1.sim"

# nothing new or changed under the kit
changed=$(find "$PDK_ROOT/" -newer "$stamp" \( -type f -o -type d \) 2>/dev/null | head -5)
if [ -n "$changed" ]; then
  echo "extraction wrote under the kit:"
  echo "$changed"
  exit 1
fi

# nor in the working folder, where ext2sim writes unless moved
changed=$(find . -maxdepth 1 -newer "$stamp" -name 'sky130_fd_sc_hd__inv_1.*' | head -5)
if [ -n "$changed" ]; then
  echo "extraction wrote into the working folder:"
  echo "$changed"
  exit 1
fi

# a missing layout fails with no netlist
if URRAIL_CELL=sky130_fd_sc_hd__nokit_1 URRAIL_LAYOUTS=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/mag \
  URRAIL_RUN=$folder/run URRAIL_NETLIST=$folder/missing.spice URRAIL_RC_NETLIST=$folder/rc/missing.spice \
  magic -dnull -noconsole -rcfile "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc" extract/extract.tcl \
  >> "$folder.log" 2>&1 < /dev/null; then
  echo "a missing layout did not fail"
  exit 1
fi
test ! -e "$folder/missing.spice"
test ! -e "$folder/rc/missing.spice"
echo "extraction wrote only into $folder"
