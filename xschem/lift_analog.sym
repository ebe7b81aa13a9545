v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -120 -10 120 250 {}
T {@symname} -60 255 0 0 0.3 0.3 {}
T {@name} -60 -30 0 0 0.3 0.3 {}
L 4 120 50 140 50 {}
B 5 137.5 47.5 142.5 52.5 {name=VDD dir=inout}
T {VDD} 115 44 0 1 0.2 0.2 {}
L 4 120 70 140 70 {}
B 5 137.5 67.5 142.5 72.5 {name=VSS dir=inout}
T {VSS} 115 64 0 1 0.2 0.2 {}
L 4 -140 10 -120 10 {}
B 5 -142.5 7.5 -137.5 12.5 {name=clk dir=in}
T {clk} -115 4 0 0 0.2 0.2 {}
L 4 -140 30 -120 30 {}
B 5 -142.5 27.5 -137.5 32.5 {name=en dir=in}
T {en} -115 24 0 0 0.2 0.2 {}
L 4 -140 50 -120 50 {}
B 5 -142.5 47.5 -137.5 52.5 {name=reset_n dir=in}
T {reset_n} -115 44 0 0 0.2 0.2 {}
L 4 120 10 140 10 {}
B 5 137.5 7.5 142.5 12.5 {name=vout dir=inout}
T {vout} 115 4 0 1 0.2 0.2 {}
L 4 -140 70 -120 70 {}
B 5 -142.5 67.5 -137.5 72.5 {name=run dir=in}
T {run} -115 64 0 0 0.2 0.2 {}
L 4 -140 90 -120 90 {}
B 5 -142.5 87.5 -137.5 92.5 {name=step0 dir=in}
T {step0} -115 84 0 0 0.2 0.2 {}
L 4 -140 110 -120 110 {}
B 5 -142.5 107.5 -137.5 112.5 {name=step1 dir=in}
T {step1} -115 104 0 0 0.2 0.2 {}
L 4 -140 130 -120 130 {}
B 5 -142.5 127.5 -137.5 132.5 {name=step2 dir=in}
T {step2} -115 124 0 0 0.2 0.2 {}
L 4 -140 150 -120 150 {}
B 5 -142.5 147.5 -137.5 152.5 {name=bypass dir=in}
T {bypass} -115 144 0 0 0.2 0.2 {}
L 4 -140 170 -120 170 {}
B 5 -142.5 167.5 -137.5 172.5 {name=hold dir=in}
T {hold} -115 164 0 0 0.2 0.2 {}
L 4 -140 190 -120 190 {}
B 5 -142.5 187.5 -137.5 192.5 {name=release dir=in}
T {release} -115 184 0 0 0.2 0.2 {}
L 4 -140 210 -120 210 {}
B 5 -142.5 207.5 -137.5 212.5 {name=discharge dir=in}
T {discharge} -115 204 0 0 0.2 0.2 {}
L 4 -140 230 -120 230 {}
B 5 -142.5 227.5 -137.5 232.5 {name=settle dir=in}
T {settle} -115 224 0 0 0.2 0.2 {}
L 4 120 30 140 30 {}
B 5 137.5 27.5 142.5 32.5 {name=clkbuf dir=out}
T {clkbuf} 115 24 0 1 0.2 0.2 {}
