* pulse-margin leakage {{title}}
{{models}}
.temp {{temp}}
.option gmin=1e-15 chgtol=1e-18

{{subckt}}

vpwr vpwr 0 {{vdd}}
vgnd vgnd 0 0
{{ties}}
xdut {{connections}} {{cell}}

.control
op
let leakage_vpwr = -i(vpwr)
let leakage_vgnd = i(vgnd)
print leakage_vpwr leakage_vgnd
.endc
.end
