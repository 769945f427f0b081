name = "sky130_fd_sc_hd__inv_2"
kind = "combinational"
settle_ns = 0.5
settle_ns_per_pf = 12.0
capacitance_slew_ns = 0.05

[[pin]]
name = "A"
direction = "input"

[[pin]]
name = "Y"
direction = "output"
function = "!A"

[[arc]]
from = "A"
to = "Y"
sense = "negative_unate"

[[capacitance]]
pin = "A"
