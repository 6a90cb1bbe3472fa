[[path]]
name = "nand_a_mux_a0"
netlist = "nand_a_mux_a0.v"
input = "chain_in"
output = "chain_out"
transition_ps = 30
load_ff = 3

[[path]]
name = "nand_b_mux_a1"
netlist = "nand_b_mux_a1.v"
input = "chain_in"
output = "chain_out"
transition_ps = 120
load_ff = 10

[[path]]
name = "mux_select"
netlist = "mux_select.v"
input = "chain_in"
output = "chain_out"
transition_ps = 300
load_ff = 20

[[path]]
name = "no_driver_cap"
netlist = "no_driver_cap.v"
input = "chain_in"
output = "chain_out"
transition_ps = 60
load_ff = 5
