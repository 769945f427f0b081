name = "sky130_fd_sc_hd__nand2_1"
kind = "combinational"
settle_ns = 0.5
settle_ns_per_pf = 25.0
capacitance_slew_ns = 0.05

[[pin]]
name = "A"
direction = "input"

[[pin]]
name = "B"
direction = "input"

[[pin]]
name = "Y"
direction = "output"
direction = "input"
function = "!A | !B"

[[arc]]
from = "A"
to = "Y"
sense = "negative_unate"
side = { B = true }

[[arc]]
from = "B"
to = "Y"
sense = "negative_unate"
side = { A = true }

# the other input low holds Y high
[[capacitance]]
pin = "A"
state = { B = false }
power = true

[[capacitance]]
pin = "B"
state = { A = false }
power = true
