* pulse-margin stack operating point {{title}}
{{models}}
.temp {{temp}}
.option gmin=1e-15

{{subckt}}

vpwr vpwr 0 {{vdd}}
vgnd vgnd 0 0
vpb vpb 0 {{vdd}}
vnb vnb 0 0
{{sources}}
xdut {{connections}} {{cell}}

.control
op
{{prints}}
.endc
.end
