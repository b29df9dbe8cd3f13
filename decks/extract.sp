* pulse-margin device extraction sweeps, corner {{corner}}
{{models}}
.option gmin=1e-15

* Supplies and gate sweep
vsupply vdd 0 1.8
vgate gn 0 0
vdrain dn 0 0

* PMOS gates and grid drains sit below the well so that every sweep runs 0 to 1.8 V in magnitude
egate gp 0 vdd gn 1
edrain dp 0 vdd dn 1

* nfet_01v8 0.65 / 0.15
vd_nfet_01v8 gn dd_nfet_01v8 0
xd_nfet_01v8 dd_nfet_01v8 gn 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
vs_nfet_01v8 vdd ds_nfet_01v8 0
xs_nfet_01v8 ds_nfet_01v8 gn 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
vg_nfet_01v8 dn dg_nfet_01v8 0
xg_nfet_01v8 dg_nfet_01v8 gn 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15

* pfet_01v8_hvt 1.0 / 0.15
vd_pfet_01v8_hvt dd_pfet_01v8_hvt gp 0
xd_pfet_01v8_hvt dd_pfet_01v8_hvt gp vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
vs_pfet_01v8_hvt ds_pfet_01v8_hvt 0 0
xs_pfet_01v8_hvt ds_pfet_01v8_hvt gp vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
vg_pfet_01v8_hvt dg_pfet_01v8_hvt dp 0
xg_pfet_01v8_hvt dg_pfet_01v8_hvt gp vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15

* pfet_01v8_hvt 1.0 / 0.18
vd_pfet_01v8_hvt_l018 dd_pfet_01v8_hvt_l018 gp 0
xd_pfet_01v8_hvt_l018 dd_pfet_01v8_hvt_l018 gp vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.18
vs_pfet_01v8_hvt_l018 ds_pfet_01v8_hvt_l018 0 0
xs_pfet_01v8_hvt_l018 ds_pfet_01v8_hvt_l018 gp vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.18
vg_pfet_01v8_hvt_l018 dg_pfet_01v8_hvt_l018 dp 0
xg_pfet_01v8_hvt_l018 dg_pfet_01v8_hvt_l018 gp vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.18

* pfet_01v8 1.0 / 0.15
vd_pfet_01v8 dd_pfet_01v8 gp 0
xd_pfet_01v8 dd_pfet_01v8 gp vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
vs_pfet_01v8 ds_pfet_01v8 0 0
xs_pfet_01v8 ds_pfet_01v8 gp vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
vg_pfet_01v8 dg_pfet_01v8 dp 0
xg_pfet_01v8 dg_pfet_01v8 gp vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15

.control
set wr_singlescale
set noaskquit
foreach temp_c {{temps}}
  option temp=$temp_c
  dc vgate 0 1.8 0.005
  wrdata sweep_{$temp_c}.dat i(vd_nfet_01v8) i(vs_nfet_01v8) i(vd_pfet_01v8_hvt) i(vs_pfet_01v8_hvt) i(vd_pfet_01v8_hvt_l018) i(vs_pfet_01v8_hvt_l018) i(vd_pfet_01v8) i(vs_pfet_01v8)
  foreach drain_v {{drains}}
    alter vdrain dc = $drain_v
    dc vgate 0 1.8 0.005
    wrdata grid_{$temp_c}_{$drain_v}.dat i(vg_nfet_01v8) i(vg_pfet_01v8_hvt) i(vg_pfet_01v8_hvt_l018) i(vg_pfet_01v8)
  end
end
quit
.endc
.end
