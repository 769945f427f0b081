name = "sky130_fd_sc_hd__dlxtn_2"
kind = "flip_flop"
settle_ns = 1.0
settle_ns_per_pf = 15.0
capacitance_slew_ns = 0.05

# open while GATE_N is low
[latch]
data_in = "D"
enable = "!GATE_N"
enable_pin = "GATE_N"
data_pin = "D"
output_pin = "Q"

[[pin]]
name = "D"
direction = "input"

[[pin]]
name = "GATE_N"
direction = "input"
clock = true

[[pin]]
name = "Q"
direction = "output"
function = "IQ"

# a closed latch keeps Q while D toggles, and an open one passes the D that Q already holds
[[capacitance]]
pin = "D"
state = { GATE_N = true }
power = true

[[capacitance]]
pin = "GATE_N"
state = { D = false }
power = true
