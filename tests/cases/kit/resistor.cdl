* tie cell with a resistor element
.SUBCKT sky130_fd_sc_hdll__tie VGND VNB VPB VPWR LO
*.PININFO VGND:I VNB:I VPB:I VPWR:I LO:O
rI12 VGND LO sky130_fd_pr__res_generic_po
.ENDS sky130_fd_sc_hdll__tie
