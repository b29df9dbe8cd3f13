* pulse-margin junction leakage to the bulk, corner {{corner}}
{{models}}
.option gmin=1e-15 chgtol=1e-18

* The drain is swept with gate and source at the bulk, and the bulk
* current is read through a 0 V source. PMOS drains sit below the well.
vsupply vdd 0 1.8
vdrain jd 0 0
edrain jdp 0 vdd jd 1

{{devices}}

.control
{{steps}}
.endc
.end
