* invarro {{cell}} {{purpose}}
{{models}}
{{subckt}}
.options reltol={{reltol}} trtol={{trtol}}{{options}}
.temp {{temp}}
v_vpwr vpwr 0 {{vdd}}
v_vgnd vgnd 0 0
{{sources}}
xdut {{ports}} {{cell}}
{{loads}}
.save {{saves}}
.end
