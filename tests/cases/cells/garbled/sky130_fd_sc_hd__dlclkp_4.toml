name = "sky130_fd_sc_hd__dlclkp_4"
kind = "clock_gate"
settle_ns = 1.0
settle_ns_per_pf = 10.0
capacitance_slew_ns = 0.05

[clock_gate]
enable = "GATE & !GATE"
clock_pin = "CLK"
enable_pin = "GATE"
output_pin = "GCLK"

[[pin]]
name = "CLK"
direction = "input"
clock = true

[[pin]]
name = "GATE"
direction = "input"

[[pin]]
name = "GCLK"
direction = "output"

# GCLK stays low while the gate is off, and while the clock is low
[[capacitance]]
pin = "CLK"
state = { GATE = false }
power = true

[[capacitance]]
pin = "GATE"
state = { CLK = false }
power = true
