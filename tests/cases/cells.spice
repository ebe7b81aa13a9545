* two cells with their pin order as in sky130_fd_sc_hd

.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
.ends

.subckt sky130_fd_sc_hd__nand2_1 A B VGND VNB
+ VPB VPWR Y
.ends
