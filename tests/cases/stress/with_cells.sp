* own devices beside a kit cell and an extracted copy of one
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1000000u l=150000u
.ends
.subckt lift_hd_inv_1 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.17 as=0.17 pd=1.82 ps=1.82
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.26 as=0.26 pd=2.52 ps=2.52
.ends
.subckt wrap vdd a y
x1 a 0 0 vdd vdd mid sky130_fd_sc_hd__inv_1
x2 mid 0 0 vdd vdd y lift_hd_inv_1
XM1 y a 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15
.ends
VDD vdd 0 1.8
xdut vdd in out wrap
XM2 out in vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15
