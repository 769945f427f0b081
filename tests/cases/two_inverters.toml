# Two inverters, for the budget, leave-out and error tests of characterise.
library = "invarro_test_two_inverters"
out = "build/test/two_inverters"
corner = "tt_025C_1v80"
models = "tt"
netlist = "extracted"
signoff = "signoff/sample.toml"
budget = 1000
refine_rounds = 2
halvings = 24
descriptions = ["../../cells", "cells"]
cells = ["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__inv_2"]
