set -eu

cell=$1
bash tests/faults/build.sh
export OMP_NUM_THREADS=1

# the cell again from its netlist, every candidate file again, then the one cell's checks
build/fault/urrail characterise --cell "$cell" > build/fault_characterise.log 2>&1 || { cat build/fault_characterise.log; exit 1; }
build/fault/urrail --arcs sample write
build/fault/urrail --arcs sample verify --cell "$cell"
