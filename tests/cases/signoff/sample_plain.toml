# The sample on the kit's plain netlists, which signoff judges against reference_plain_pct. The
# locked limits set parasitics = "c" and an including file cannot take it away, so this test
# configuration states the kind, kit and corner of signoff/sample.limits.toml itself.
name = "sample"
kind = "models"
kit = "sky130hd"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 25
lib = ["build/sample/tt/*.lib"]

[library]
cells = ["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__dfrtp_4"]
