# inv_1 on the kit's plain netlist, for the netlist choice of characterise.
library = "invarro_test_inv_1_plain"
out = "build/test/inv_1_plain"
corner = "tt_025C_1v80"
models = "tt"
netlist = "plain"
signoff = "tests/cases/signoff/sample_plain.toml"
budget = 1000
refine_rounds = 2
halvings = 24
descriptions = ["../../cells"]
cells = ["sky130_fd_sc_hd__inv_1"]
