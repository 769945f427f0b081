# The sample on the kit's plain netlists, which signoff judges against reference_plain_pct.
include = "signoff/sample.limits.toml"
name = "sample"

[library]
cells = ["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__dfrtp_4"]
