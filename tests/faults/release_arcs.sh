set -eu

# the arc bench again for each cell named, every candidate file again, a whole verify, signoff's comparison with the
# kit's timing tables and a release
bash tests/faults/build.sh
export OMP_NUM_THREADS=1
for cell in "$@"; do
  build/fault/urrail --arcs sample characterise --cell "$cell" --bench arcs > build/fault_arcs.log 2>&1 ||
    { cat build/fault_arcs.log; exit 1; }
done
build/fault/urrail --arcs sample write
build/fault/urrail --arcs sample verify > build/fault_verify.log 2>&1 || tail -n 20 build/fault_verify.log
signoff run signoff/compare.toml > build/fault_compare.log 2>&1 || tail -n 20 build/fault_compare.log
build/fault/urrail --arcs sample release
