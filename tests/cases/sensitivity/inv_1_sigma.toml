# inv_1 alone with the sample list's settings and 200 sigma samples, for the sensitivity check
# and its Monte Carlo comparison while the written library has no sigma tables.
library = "invarro_sky130_fd_sc_hd__tt_025C_1v80"
out = "build/sensitivity/tt"
corner = "tt_025C_1v80"
models = "tt"
netlist = "extracted"
signoff = "signoff/sample.toml"
budget = 30000
refine_reserve = 80000
refine_rounds = 2
halvings = 24
cells = ["sky130_fd_sc_hd__inv_1"]
descriptions = ["../../../cells"]

[samples]
characterisation = 200
fresh_check = 200
ring = 300
path = 200
