* nfet_01v8 drain current at one bias point
{{models}}
.option gmin=1e-15
.temp 25

Xm d g 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Vd d 0 0.6
Vg g 0 0.6

.control
op
let id = -i(vd)
print id
.endc
.end
