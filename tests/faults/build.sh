set -eu

# a copied CMake folder still points at the original sources, so each copy configures its own
mkdir -p build
export CCACHE_BASEDIR=$PWD CCACHE_NOHASHDIR=true
cmake -S . -B build/fault -DCMAKE_BUILD_TYPE=Release > build/fault_cmake.log 2>&1 || { cat build/fault_cmake.log; exit 1; }
cmake --build build/fault -j 2 --target urrail >> build/fault_cmake.log 2>&1 || { cat build/fault_cmake.log; exit 1; }
