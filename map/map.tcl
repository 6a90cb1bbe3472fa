set run $::env(URRAIL_RUN)
set liberty $::env(URRAIL_LIBERTY)
set design $::env(URRAIL_DESIGN)
set top $::env(URRAIL_TOP)
set netlist $::env(URRAIL_NETLIST)

yosys read_liberty -lib $liberty
yosys read_verilog $design

yosys synth -top $top -flatten

# Yosys keeps abc's reading of a Liberty file in $TMPDIR/yosys-liberty-scl-cache, named by the file's path, and
# trusts it while the file is no newer in whole seconds. A library written again at that path within the second, or
# with its old time, is then mapped by its old functions, even by a fresh yosys. Any -liberty_args, here abc's
# default -M 0, makes abc read the file itself.
switch -- $run {
  registers {
    yosys dfflibmap -liberty $liberty

    # abc's default script ends in the &nf mapper, which crashes on a library without a buffer. This run ends the
    # same script in the classic map, so that it judges the registers whether or not a buffer is released.
    yosys abc -liberty $liberty -liberty_args {-M 0} -script {+strash;&get,-n;&fraig,-x;&put;scorr;dc2;dretime;strash;dch,-f;map}
  }
  logic {
    # abc's default script, as a user types it
    yosys abc -liberty $liberty -liberty_args {-M 0}
  }
  default {
    error "unknown run $run"
  }
}
yosys opt_clean

# every cell left is one of the library's
yosys select -assert-none {t:$*}
yosys hierarchy -check
yosys stat -liberty $liberty

yosys rename $top ${top}_mapped
yosys write_verilog -noattr $netlist
