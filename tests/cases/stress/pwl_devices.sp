* two devices whose terminals are driven to known peaks
vg g 0 pwl(0 0 1n 0 1.1n 1.0 2n 1.0 2.1n 0 5n 0 5.1n 0)
vd d 0 pwl(0 0 3n 0 3.1n 1.6 4n 1.6 4.1n 0 5n 0 5.1n 0.9 6n 0.9 6.1n 0 7n 0 7.1n -0.35 8n -0.35 8.1n 0)
vs s 0 pwl(0 0 1n 0 1.1n 0.3 2n 0.3 2.1n 0 3n 0 3.1n 0.1 4n 0.1 4.1n 0 5n 0 5.1n 1.3 6n 1.3 6.1n 0)
vb b 0 0
xn d g s b sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

vpd pd 0 pwl(0 1.8 9n 1.8 9.1n 2.1 10n 2.1 10.1n 1.8 11n 1.8 11.1n 1.2 12n 1.2 12.1n 1.8)
vpg pg 0 1.8
vps ps 0 1.8
vpb pb 0 1.8
xp pd pg ps pb sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.meas tran gate_peak max v(g)
.tran 0.05n 13n
