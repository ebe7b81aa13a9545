v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -120 -10 120 580 {}
T {@symname} -60 585 0 0 0.3 0.3 {}
T {@name} -60 -30 0 0 0.3 0.3 {}
L 4 120 10 140 10 {}
B 5 137.5 7.5 142.5 12.5 {name=VDD dir=inout}
T {VDD} 115 4 0 1 0.2 0.2 {}
L 4 120 30 140 30 {}
B 5 137.5 27.5 142.5 32.5 {name=VSS dir=inout}
T {VSS} 115 24 0 1 0.2 0.2 {}
L 4 120 50 140 50 {}
B 5 137.5 47.5 142.5 52.5 {name=vout dir=inout}
T {vout} 115 44 0 1 0.2 0.2 {}
L 4 -140 10 -120 10 {}
B 5 -142.5 7.5 -137.5 12.5 {name=up1_n0 dir=in}
T {up1_n0} -115 4 0 0 0.2 0.2 {}
L 4 -140 30 -120 30 {}
B 5 -142.5 27.5 -137.5 32.5 {name=up1_n1 dir=in}
T {up1_n1} -115 24 0 0 0.2 0.2 {}
L 4 -140 50 -120 50 {}
B 5 -142.5 47.5 -137.5 52.5 {name=up1_n2 dir=in}
T {up1_n2} -115 44 0 0 0.2 0.2 {}
L 4 -140 70 -120 70 {}
B 5 -142.5 67.5 -137.5 72.5 {name=up1_n3 dir=in}
T {up1_n3} -115 64 0 0 0.2 0.2 {}
L 4 -140 90 -120 90 {}
B 5 -142.5 87.5 -137.5 92.5 {name=down1_0 dir=in}
T {down1_0} -115 84 0 0 0.2 0.2 {}
L 4 -140 110 -120 110 {}
B 5 -142.5 107.5 -137.5 112.5 {name=down1_1 dir=in}
T {down1_1} -115 104 0 0 0.2 0.2 {}
L 4 -140 130 -120 130 {}
B 5 -142.5 127.5 -137.5 132.5 {name=down1_2 dir=in}
T {down1_2} -115 124 0 0 0.2 0.2 {}
L 4 -140 150 -120 150 {}
B 5 -142.5 147.5 -137.5 152.5 {name=down1_3 dir=in}
T {down1_3} -115 144 0 0 0.2 0.2 {}
L 4 -140 170 -120 170 {}
B 5 -142.5 167.5 -137.5 172.5 {name=up2_n0 dir=in}
T {up2_n0} -115 164 0 0 0.2 0.2 {}
L 4 -140 190 -120 190 {}
B 5 -142.5 187.5 -137.5 192.5 {name=up2_n1 dir=in}
T {up2_n1} -115 184 0 0 0.2 0.2 {}
L 4 -140 210 -120 210 {}
B 5 -142.5 207.5 -137.5 212.5 {name=up2_n2 dir=in}
T {up2_n2} -115 204 0 0 0.2 0.2 {}
L 4 -140 230 -120 230 {}
B 5 -142.5 227.5 -137.5 232.5 {name=up2_n3 dir=in}
T {up2_n3} -115 224 0 0 0.2 0.2 {}
L 4 -140 250 -120 250 {}
B 5 -142.5 247.5 -137.5 252.5 {name=down2_0 dir=in}
T {down2_0} -115 244 0 0 0.2 0.2 {}
L 4 -140 270 -120 270 {}
B 5 -142.5 267.5 -137.5 272.5 {name=down2_1 dir=in}
T {down2_1} -115 264 0 0 0.2 0.2 {}
L 4 -140 290 -120 290 {}
B 5 -142.5 287.5 -137.5 292.5 {name=down2_2 dir=in}
T {down2_2} -115 284 0 0 0.2 0.2 {}
L 4 -140 310 -120 310 {}
B 5 -142.5 307.5 -137.5 312.5 {name=down2_3 dir=in}
T {down2_3} -115 304 0 0 0.2 0.2 {}
L 4 -140 330 -120 330 {}
B 5 -142.5 327.5 -137.5 332.5 {name=cka_n dir=in}
T {cka_n} -115 324 0 0 0.2 0.2 {}
L 4 -140 350 -120 350 {}
B 5 -142.5 347.5 -137.5 352.5 {name=ckb_n dir=in}
T {ckb_n} -115 344 0 0 0.2 0.2 {}
L 4 -140 370 -120 370 {}
B 5 -142.5 367.5 -137.5 372.5 {name=kick1_n dir=in}
T {kick1_n} -115 364 0 0 0.2 0.2 {}
L 4 -140 390 -120 390 {}
B 5 -142.5 387.5 -137.5 392.5 {name=kick2_n dir=in}
T {kick2_n} -115 384 0 0 0.2 0.2 {}
L 4 -140 410 -120 410 {}
B 5 -142.5 407.5 -137.5 412.5 {name=refill1_n dir=in}
T {refill1_n} -115 404 0 0 0.2 0.2 {}
L 4 -140 430 -120 430 {}
B 5 -142.5 427.5 -137.5 432.5 {name=refill2_n dir=in}
T {refill2_n} -115 424 0 0 0.2 0.2 {}
L 4 -140 450 -120 450 {}
B 5 -142.5 447.5 -137.5 452.5 {name=hold1_1 dir=in}
T {hold1_1} -115 444 0 0 0.2 0.2 {}
L 4 -140 470 -120 470 {}
B 5 -142.5 467.5 -137.5 472.5 {name=hold1_2 dir=in}
T {hold1_2} -115 464 0 0 0.2 0.2 {}
L 4 -140 490 -120 490 {}
B 5 -142.5 487.5 -137.5 492.5 {name=hold1_3 dir=in}
T {hold1_3} -115 484 0 0 0.2 0.2 {}
L 4 -140 510 -120 510 {}
B 5 -142.5 507.5 -137.5 512.5 {name=hold2_1 dir=in}
T {hold2_1} -115 504 0 0 0.2 0.2 {}
L 4 -140 530 -120 530 {}
B 5 -142.5 527.5 -137.5 532.5 {name=hold2_2 dir=in}
T {hold2_2} -115 524 0 0 0.2 0.2 {}
L 4 -140 550 -120 550 {}
B 5 -142.5 547.5 -137.5 552.5 {name=hold2_3 dir=in}
T {hold2_3} -115 544 0 0 0.2 0.2 {}
L 4 120 70 140 70 {}
B 5 137.5 67.5 142.5 72.5 {name=v1 dir=out}
T {v1} 115 64 0 1 0.2 0.2 {}
L 4 120 90 140 90 {}
B 5 137.5 87.5 142.5 92.5 {name=v2 dir=out}
T {v2} 115 84 0 1 0.2 0.2 {}
L 4 120 110 140 110 {}
B 5 137.5 107.5 142.5 112.5 {name=gp1 dir=out}
T {gp1} 115 104 0 1 0.2 0.2 {}
L 4 120 130 140 130 {}
B 5 137.5 127.5 142.5 132.5 {name=gp2 dir=out}
T {gp2} 115 124 0 1 0.2 0.2 {}
L 4 120 150 140 150 {}
B 5 137.5 147.5 142.5 152.5 {name=b1 dir=out}
T {b1} 115 144 0 1 0.2 0.2 {}
L 4 120 170 140 170 {}
B 5 137.5 167.5 142.5 172.5 {name=b2 dir=out}
T {b2} 115 164 0 1 0.2 0.2 {}
