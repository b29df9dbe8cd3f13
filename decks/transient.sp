* pulse-margin transient {{title}}
{{models}}
.temp {{temp}}
.option method=gear reltol=1e-4 gmin=1e-15 chgtol=1e-18 trtol=0.5

{{subckt}}

vpwr vpwr 0 {{vdd}}
vgnd vgnd 0 0
{{sides}}
vin {{input}} 0 pwl(0 {{start}} 1 {{start}})
xdut {{connections}} {{cell}}
cload {{output}} 0 1f

.control
{{points}}
.endc
.end
