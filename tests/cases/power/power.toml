[[design]]
name = "small"
netlist = "small.v"
input = "in1"
transition_ps = 100
period_ns = 10
load_ff = { out1 = 10, out2 = 5 }
