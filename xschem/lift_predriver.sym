v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -120 -10 120 220 {}
T {@symname} -60 225 0 0 0.3 0.3 {}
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
B 5 -142.5 87.5 -137.5 92.5 {name=soft dir=in}
T {soft} -115 84 0 0 0.2 0.2 {}
L 4 -140 110 -120 110 {}
B 5 -142.5 107.5 -137.5 112.5 {name=b1 dir=in}
T {b1} -115 104 0 0 0.2 0.2 {}
L 4 -140 130 -120 130 {}
B 5 -142.5 127.5 -137.5 132.5 {name=b2 dir=in}
T {b2} -115 124 0 0 0.2 0.2 {}
L 4 120 50 140 50 {}
B 5 137.5 47.5 142.5 52.5 {name=up1_n dir=out}
T {up1_n} 115 44 0 1 0.2 0.2 {}
L 4 120 70 140 70 {}
B 5 137.5 67.5 142.5 72.5 {name=down1 dir=out}
T {down1} 115 64 0 1 0.2 0.2 {}
L 4 120 90 140 90 {}
B 5 137.5 87.5 142.5 92.5 {name=weak1_n dir=out}
T {weak1_n} 115 84 0 1 0.2 0.2 {}
L 4 120 110 140 110 {}
B 5 137.5 107.5 142.5 112.5 {name=up2_n dir=out}
T {up2_n} 115 104 0 1 0.2 0.2 {}
L 4 120 130 140 130 {}
B 5 137.5 127.5 142.5 132.5 {name=down2 dir=out}
T {down2} 115 124 0 1 0.2 0.2 {}
L 4 120 150 140 150 {}
B 5 137.5 147.5 142.5 152.5 {name=weak2_n dir=out}
T {weak2_n} 115 144 0 1 0.2 0.2 {}
L 4 120 170 140 170 {}
B 5 137.5 167.5 142.5 172.5 {name=cka_n dir=out}
T {cka_n} 115 164 0 1 0.2 0.2 {}
L 4 120 190 140 190 {}
B 5 137.5 187.5 142.5 192.5 {name=ckb_n dir=out}
T {ckb_n} 115 184 0 1 0.2 0.2 {}
