* invarro threshold spread {{purpose}}
{{models}}
.temp {{temp}}
v_gate gate 0 0
e_gate_p gate_p 0 gate 0 -1
{{devices}}
.end
