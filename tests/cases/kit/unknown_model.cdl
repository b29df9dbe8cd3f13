* inv_4 whose NMOS names a model that is no kit transistor
.SUBCKT sky130_fd_sc_hdll__inv_4 A VGND VNB VPB VPWR Y
MMIP1 Y A VPWR VPB pfet_01v8_hvt m=4 w=1.0 l=0.18 mult=1
MMIN1 Y A VGND VNB nmos_lvt m=4 w=0.65 l=0.15 mult=1
.ENDS sky130_fd_sc_hdll__inv_4
