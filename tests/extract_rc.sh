set -eu

folder=build/tests/extract_rc
rm -rf "$folder"
mkdir -p "$folder"

extract() {
  local cell=$1 name=$2
  shift 2
  env "$@" URRAIL_CELL=$cell URRAIL_LAYOUTS=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/mag \
    URRAIL_RUN=$folder/$name/run URRAIL_NETLIST=$folder/$name/$cell.spice URRAIL_RC_NETLIST=$folder/$name/rc/$cell.spice \
    magic -dnull -noconsole -rcfile "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc" extract/extract.tcl \
    > "$folder/$name.log" 2>&1 < /dev/null
}

diffusion() {
  awk '/^X/ { line = $1; for (i = 2; i <= NF; i++) if ($i ~ /^(ad|as|pd|ps)=/) line = line " " $i; print line }' "$1"
}

area() {
  awk '/^X/ { for (i = 2; i <= NF; i++) if ($i ~ /^(ad|as)=/) { split($i, pair, "="); sum += pair[2] } } END { printf "%.6f\n", sum }' "$1"
}

for cell in sky130_fd_sc_hd__decap_8 sky130_fd_sc_hd__inv_1; do
  extract $cell $cell
  capacitance=$folder/$cell/$cell.spice
  resistance=$folder/$cell/rc/$cell.spice

  # capacitors and diffusion of the capacitance-only netlist
  diff <(grep '^C' "$capacitance") <(grep '^C' "$resistance") || { echo "$cell: capacitors differ"; exit 1; }
  diff <(diffusion "$capacitance") <(diffusion "$resistance") || { echo "$cell: diffusion differs"; exit 1; }
  if grep -E '^X.* as=0 .*ps=0 ' "$resistance"; then
    echo "$cell: a device has lost its source diffusion"
    exit 1
  fi
  test "$(area "$capacitance")" = "$(area "$resistance")" || { echo "$cell: diffusion area differs"; exit 1; }

  # resistors under every subnode of a device
  grep -q '^R0 ' "$resistance"
  awk 'NR == FNR { if (/^R/) { resistor[$2]; resistor[$3] } next }
    /^X/ { for (i = 2; i <= 5; i++) if ($i ~ /\.[tn][0-9]+$/ && !($i in resistor)) { print "floating " $i; bad = 1 } }
    END { exit bad }' "$resistance" "$resistance"
  echo "$cell: $(grep -c '^X' "$resistance") devices, $(grep -c '^R' "$resistance") resistors, $(grep -c '^C' "$resistance") capacitors"
done

# a device whose width differs fails with no RC netlist
cell=sky130_fd_sc_hd__inv_1
sed -E 's/^(X0 .* )w=0\.65 /\1w=0.64 /' "$folder/$cell/$cell.spice" > "$folder/garbled.spice"
if cmp -s "$folder/$cell/$cell.spice" "$folder/garbled.spice"; then
  echo "no mismatch planted"
  exit 1
fi
if extract $cell garbled URRAIL_RC_REFERENCE=$folder/garbled.spice; then
  echo "a width mismatch did not fail"
  exit 1
fi
grep -q "device X0 of $cell has w=0.65 in the RC netlist and w=0.64" "$folder/garbled.log"
test ! -e "$folder/garbled/rc/$cell.spice"
test ! -e "$folder/garbled/rc/$cell.spice.part"
echo "a width mismatch on X0 of $cell failed with no RC netlist"
