* invarro {{cell}} {{purpose}}
{{models}}
{{subckt}}
.options reltol=1e-4 trtol=1
.temp {{temp}}
v_vpwr vpwr 0 {{vdd}}
v_vgnd vgnd 0 0
{{sources}}
xdut {{ports}} {{cell}}
{{loads}}
.save {{saves}}
.end
