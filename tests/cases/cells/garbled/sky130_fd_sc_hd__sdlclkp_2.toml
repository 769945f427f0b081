name = "sky130_fd_sc_hd__sdlclkp_2"
kind = "clock_gate"
settle_ns = 1.0
settle_ns_per_pf = 15.0
capacitance_slew_ns = 0.05

# the test enable opens the gate as GATE does
[clock_gate]
enable = "GATE | SCAN"
clock_pin = "CLK"
enable_pin = "GATE"
test_pin = "SCE"
output_pin = "GCLK"

[[pin]]
name = "CLK"
direction = "input"
clock = true

[[pin]]
name = "GATE"
direction = "input"

[[pin]]
name = "SCE"
direction = "input"

[[pin]]
name = "GCLK"
direction = "output"

[[capacitance]]
pin = "CLK"
state = { GATE = false, SCE = false }
power = true

[[capacitance]]
pin = "GATE"
state = { CLK = false, SCE = false }
power = true

[[capacitance]]
pin = "SCE"
state = { CLK = false, GATE = false }
power = true
