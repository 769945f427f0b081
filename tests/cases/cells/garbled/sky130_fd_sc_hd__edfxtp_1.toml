name = "sky130_fd_sc_hd__edfxtp_1"
kind = "flip_flop"
settle_ns = 1.0
settle_ns_per_pf = 25.0
capacitance_slew_ns = 0.05

[ff]
clocked_on = "CLK"
next_state = "(D & DE) | (IQ & !DE)"
clock_pin = "CLK"
data_pin = "D"
output_pin = "Q"

# Q moves only with the enable high; with it low the flop holds, which the DE trials judge
[[ff.path]]
data = "D"
when = "!DE"

[[pin]]
name = "CLK"
direction = "input"
clock = true

[[pin]]
name = "D"
direction = "input"

[[pin]]
name = "DE"
direction = "input"

[[pin]]
name = "Q"
direction = "output"
function = "IQ"

[[capacitance]]
pin = "CLK"
state = { D = false, DE = false }
power = true

[[capacitance]]
pin = "D"
state = { CLK = false, DE = false }
power = true

[[capacitance]]
pin = "DE"
state = { CLK = false, D = false }
power = true
