name = "sky130_fd_sc_hd__sdfxtp_1"
kind = "flip_flop"
settle_ns = 1.0
settle_ns_per_pf = 25.0
capacitance_slew_ns = 0.05

[ff]
clocked_on = "CLK"
next_state = "(D & !SCE) | (SCD SCE)"
clock_pin = "CLK"
data_pin = "D"
output_pin = "Q"

# functional data with the scan enable low, scan data with it high
[[ff.path]]
data = "D"
when = "!SCE"

[[ff.path]]
data = "SCD"
when = "SCE"

[[pin]]
name = "CLK"
direction = "input"
clock = true

[[pin]]
name = "D"
direction = "input"

[[pin]]
name = "SCD"
direction = "input"

[[pin]]
name = "SCE"
direction = "input"

[[pin]]
name = "Q"
direction = "output"
function = "IQ"

[[capacitance]]
pin = "CLK"
state = { D = false, SCD = false, SCE = false }
power = true

[[capacitance]]
pin = "D"
state = { CLK = false, SCD = false, SCE = false }
power = true

[[capacitance]]
pin = "SCD"
state = { CLK = false, D = false, SCE = false }
power = true

[[capacitance]]
pin = "SCE"
state = { CLK = false, D = false, SCD = false }
power = true
