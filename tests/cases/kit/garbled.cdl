* inv_4 with a device line cut short after the gate
.SUBCKT sky130_fd_sc_hdll__inv_4 A VGND VNB VPB VPWR Y
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I Y:O
MMIP1 Y A VPWR VPB pfet_01v8_hvt m=4 w=1.0 l=0.18 mult=1
MMIN1 Y A
.ENDS sky130_fd_sc_hdll__inv_4
