set liberty $::env(URRAIL_LIBERTY)
set design $::env(URRAIL_DESIGN)
set netlist $::env(URRAIL_NETLIST)

yosys read_liberty -lib $liberty
yosys read_verilog $design

yosys synth -top small -flatten
yosys dfflibmap -liberty $liberty

# abc's default script ends in the &nf mapper, which crashes on a library without a plain buffer cell. No released
# library holds one, so the same script ends in the classic map instead.
# Yosys caches abc's reading of a Liberty file by the file's path, and a library written again at that path would be
# mapped by its old functions. Any -liberty_args, here the default -M 0, makes abc read the file afresh.
yosys abc -liberty $liberty -liberty_args {-M 0} -script {+strash;&get,-n;&fraig,-x;&put;scorr;dc2;dretime;strash;dch,-f;map}
yosys opt_clean

# every cell left is one of the library's
yosys select -assert-none {t:$*}
yosys hierarchy -check
yosys stat -liberty $liberty

yosys rename small small_mapped
yosys write_verilog -noattr $netlist
