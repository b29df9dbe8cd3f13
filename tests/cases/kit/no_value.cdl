* inv_4 with an empty width on a continuation line
.SUBCKT sky130_fd_sc_hdll__inv_4 A VGND VNB VPB VPWR Y
MMIP1 Y A VPWR VPB pfet_01v8_hvt m=4 w=1.0 l=0.18 mult=1
+ sa=0.265 sb=0.265 sd=0.28
MMIN1 Y A VGND VNB nfet_01v8 m=4
+ w= l=0.15 mult=1
.ENDS sky130_fd_sc_hdll__inv_4
