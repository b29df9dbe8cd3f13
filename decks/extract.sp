* pulse-margin device extraction sweeps, corner {{corner}}
{{models}}
.option gmin=1e-15 chgtol=1e-18

* Supplies and gate sweep
vsupply vdd 0 1.8
vgate gn 0 0
vdrain dn 0 0

* PMOS gates and grid drains sit below the well so that every sweep runs 0 to 1.8 V in magnitude
egate gp 0 vdd gn 1
edrain dp 0 vdd dn 1

* Raised source and its drain, mirrored below the well for PMOS
vrsource rs 0 0
vrdrain rd 0 0
ersource rsp 0 vdd rs 1
erdrain rdp 0 vdd rd 1

{{devices}}

.control
set wr_singlescale
set noaskquit
foreach temp_c {{temps}}
  option temp=$temp_c
  dc vgate 0 1.8 0.005
  wrdata sweep_{$temp_c}.dat {{sweep_currents}}
  foreach drain_v {{drains}}
    alter vdrain dc = $drain_v
    dc vgate 0 1.8 0.005
    wrdata grid_{$temp_c}_{$drain_v}.dat {{grid_currents}}
  end
  alter vdrain dc = 0
{{raised_sweeps}}
  alter vrsource dc = 0
  alter vrdrain dc = 0
end
quit
.endc
.end
