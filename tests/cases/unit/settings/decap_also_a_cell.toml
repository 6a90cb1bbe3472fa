kit = "sky130A"
library = "sky130_fd_sc_hd"
process = "tt"
reference = "tt_025C_1v80"
compare = ["tt_025C_1v80", "tt_100C_1v80"]
temperature = 85
ladder = [0.8, 0.9, 1.0, 1.1]
refine_depth = 3
cells = ["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__decap_8"]
decap_cells = ["sky130_fd_sc_hd__decap_8"]
