v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -120 -10 120 620 {}
T {@symname} -60 625 0 0 0.3 0.3 {}
T {@name} -60 -30 0 0 0.3 0.3 {}
L 4 120 10 140 10 {}
B 5 137.5 7.5 142.5 12.5 {name=VDD dir=inout}
T {VDD} 115 4 0 1 0.2 0.2 {}
L 4 120 30 140 30 {}
B 5 137.5 27.5 142.5 32.5 {name=VSS dir=inout}
T {VSS} 115 24 0 1 0.2 0.2 {}
L 4 -140 10 -120 10 {}
B 5 -142.5 7.5 -137.5 12.5 {name=ck1 dir=in}
T {ck1} -115 4 0 0 0.2 0.2 {}
L 4 -140 30 -120 30 {}
B 5 -142.5 27.5 -137.5 32.5 {name=ck2 dir=in}
T {ck2} -115 24 0 0 0.2 0.2 {}
L 4 -140 50 -120 50 {}
B 5 -142.5 47.5 -137.5 52.5 {name=cka dir=in}
T {cka} -115 44 0 0 0.2 0.2 {}
L 4 -140 70 -120 70 {}
B 5 -142.5 67.5 -137.5 72.5 {name=ckb dir=in}
T {ckb} -115 64 0 0 0.2 0.2 {}
L 4 -140 90 -120 90 {}
B 5 -142.5 87.5 -137.5 92.5 {name=run dir=in}
T {run} -115 84 0 0 0.2 0.2 {}
L 4 -140 110 -120 110 {}
B 5 -142.5 107.5 -137.5 112.5 {name=step0 dir=in}
T {step0} -115 104 0 0 0.2 0.2 {}
L 4 -140 130 -120 130 {}
B 5 -142.5 127.5 -137.5 132.5 {name=step1 dir=in}
T {step1} -115 124 0 0 0.2 0.2 {}
L 4 -140 150 -120 150 {}
B 5 -142.5 147.5 -137.5 152.5 {name=step2 dir=in}
T {step2} -115 144 0 0 0.2 0.2 {}
L 4 -140 170 -120 170 {}
B 5 -142.5 167.5 -137.5 172.5 {name=bypass dir=in}
T {bypass} -115 164 0 0 0.2 0.2 {}
L 4 -140 190 -120 190 {}
B 5 -142.5 187.5 -137.5 192.5 {name=b1 dir=in}
T {b1} -115 184 0 0 0.2 0.2 {}
L 4 -140 210 -120 210 {}
B 5 -142.5 207.5 -137.5 212.5 {name=b2 dir=in}
T {b2} -115 204 0 0 0.2 0.2 {}
L 4 120 50 140 50 {}
B 5 137.5 47.5 142.5 52.5 {name=up1_n0 dir=out}
T {up1_n0} 115 44 0 1 0.2 0.2 {}
L 4 120 70 140 70 {}
B 5 137.5 67.5 142.5 72.5 {name=up1_n1 dir=out}
T {up1_n1} 115 64 0 1 0.2 0.2 {}
L 4 120 90 140 90 {}
B 5 137.5 87.5 142.5 92.5 {name=up1_n2 dir=out}
T {up1_n2} 115 84 0 1 0.2 0.2 {}
L 4 120 110 140 110 {}
B 5 137.5 107.5 142.5 112.5 {name=up1_n3 dir=out}
T {up1_n3} 115 104 0 1 0.2 0.2 {}
L 4 120 130 140 130 {}
B 5 137.5 127.5 142.5 132.5 {name=down1_0 dir=out}
T {down1_0} 115 124 0 1 0.2 0.2 {}
L 4 120 150 140 150 {}
B 5 137.5 147.5 142.5 152.5 {name=down1_1 dir=out}
T {down1_1} 115 144 0 1 0.2 0.2 {}
L 4 120 170 140 170 {}
B 5 137.5 167.5 142.5 172.5 {name=down1_2 dir=out}
T {down1_2} 115 164 0 1 0.2 0.2 {}
L 4 120 190 140 190 {}
B 5 137.5 187.5 142.5 192.5 {name=down1_3 dir=out}
T {down1_3} 115 184 0 1 0.2 0.2 {}
L 4 120 210 140 210 {}
B 5 137.5 207.5 142.5 212.5 {name=up2_n0 dir=out}
T {up2_n0} 115 204 0 1 0.2 0.2 {}
L 4 120 230 140 230 {}
B 5 137.5 227.5 142.5 232.5 {name=up2_n1 dir=out}
T {up2_n1} 115 224 0 1 0.2 0.2 {}
L 4 120 250 140 250 {}
B 5 137.5 247.5 142.5 252.5 {name=up2_n2 dir=out}
T {up2_n2} 115 244 0 1 0.2 0.2 {}
L 4 120 270 140 270 {}
B 5 137.5 267.5 142.5 272.5 {name=up2_n3 dir=out}
T {up2_n3} 115 264 0 1 0.2 0.2 {}
L 4 120 290 140 290 {}
B 5 137.5 287.5 142.5 292.5 {name=down2_0 dir=out}
T {down2_0} 115 284 0 1 0.2 0.2 {}
L 4 120 310 140 310 {}
B 5 137.5 307.5 142.5 312.5 {name=down2_1 dir=out}
T {down2_1} 115 304 0 1 0.2 0.2 {}
L 4 120 330 140 330 {}
B 5 137.5 327.5 142.5 332.5 {name=down2_2 dir=out}
T {down2_2} 115 324 0 1 0.2 0.2 {}
L 4 120 350 140 350 {}
B 5 137.5 347.5 142.5 352.5 {name=down2_3 dir=out}
T {down2_3} 115 344 0 1 0.2 0.2 {}
L 4 120 370 140 370 {}
B 5 137.5 367.5 142.5 372.5 {name=kick1_n dir=out}
T {kick1_n} 115 364 0 1 0.2 0.2 {}
L 4 120 390 140 390 {}
B 5 137.5 387.5 142.5 392.5 {name=kick2_n dir=out}
T {kick2_n} 115 384 0 1 0.2 0.2 {}
L 4 120 410 140 410 {}
B 5 137.5 407.5 142.5 412.5 {name=refill1_n dir=out}
T {refill1_n} 115 404 0 1 0.2 0.2 {}
L 4 120 430 140 430 {}
B 5 137.5 427.5 142.5 432.5 {name=refill2_n dir=out}
T {refill2_n} 115 424 0 1 0.2 0.2 {}
L 4 120 450 140 450 {}
B 5 137.5 447.5 142.5 452.5 {name=hold1_1 dir=out}
T {hold1_1} 115 444 0 1 0.2 0.2 {}
L 4 120 470 140 470 {}
B 5 137.5 467.5 142.5 472.5 {name=hold1_2 dir=out}
T {hold1_2} 115 464 0 1 0.2 0.2 {}
L 4 120 490 140 490 {}
B 5 137.5 487.5 142.5 492.5 {name=hold1_3 dir=out}
T {hold1_3} 115 484 0 1 0.2 0.2 {}
L 4 120 510 140 510 {}
B 5 137.5 507.5 142.5 512.5 {name=hold2_1 dir=out}
T {hold2_1} 115 504 0 1 0.2 0.2 {}
L 4 120 530 140 530 {}
B 5 137.5 527.5 142.5 532.5 {name=hold2_2 dir=out}
T {hold2_2} 115 524 0 1 0.2 0.2 {}
L 4 120 550 140 550 {}
B 5 137.5 547.5 142.5 552.5 {name=hold2_3 dir=out}
T {hold2_3} 115 544 0 1 0.2 0.2 {}
L 4 120 570 140 570 {}
B 5 137.5 567.5 142.5 572.5 {name=cka_n dir=out}
T {cka_n} 115 564 0 1 0.2 0.2 {}
L 4 120 590 140 590 {}
B 5 137.5 587.5 142.5 592.5 {name=ckb_n dir=out}
T {ckb_n} 115 584 0 1 0.2 0.2 {}
