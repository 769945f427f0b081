# inv_1 alone, for the cache test of characterise.
library = "invarro_test_inv_1"
out = "build/test/inv_1"
corner = "tt_025C_1v80"
models = "tt"
netlist = "extracted"
signoff = "signoff/sample.toml"
budget = 1000
refine_rounds = 2
halvings = 24
descriptions = ["../../cells"]
cells = ["sky130_fd_sc_hd__inv_1"]
