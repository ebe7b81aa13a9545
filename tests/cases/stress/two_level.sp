* two levels of hierarchy with kit devices and a ground node
.subckt inner VDD VSS a y
XM1 y a VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ nf=1
XM2 y a VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=2 nf=1
XC1 y VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
.ends
.subckt outer VDD VSS in out
xa VDD VSS in mid inner
xb VDD VSS mid out inner
.ends
VDD vdd 0 1.8
xdut vdd 0 in out outer
