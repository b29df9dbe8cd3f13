* pulse-margin transfer {{title}}
{{models}}
.temp {{temp}}
.option gmin=1e-15 reltol=1e-6 vntol=1e-9

{{subckt}}

vpwr vpwr 0 {{vdd}}
vgnd vgnd 0 0
{{sources}}
xdut {{connections}} {{cell}}

.control
{{points}}
.endc
.end
