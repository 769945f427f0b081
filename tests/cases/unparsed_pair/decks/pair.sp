* invarro device pair {{purpose}}, with a resistor line that lacks a node
{{models}}
.temp {{temp}}
v_gate gate 0 {{volts}}
v_drain_1 drain_1 0 {{volts}}
v_drain_2 drain_2 0 {{volts}}
x_1 drain_1 gate 0 0 {{device}} w={{width}} l={{length}}
x_2 drain_2 gate 0 0 {{device}} w={{width}} l={{length}}
r_1 drain_1 1k
.save v_drain_1#branch v_drain_2#branch
.end
