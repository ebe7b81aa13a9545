v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="* lift_sequencer is synthesised from rtl/lift_sequencer.sv to build/sequencer/lift_sequencer.spice"
}
V {}
S {}
E {}
B 4 -120 -10 120 210 {}
T {@symname} -60 215 0 0 0.3 0.3 {}
T {@name} -60 -30 0 0 0.3 0.3 {}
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
B 5 137.5 7.5 142.5 12.5 {name=ready dir=out}
T {ready} 115 4 0 1 0.2 0.2 {}
L 4 120 30 140 30 {}
B 5 137.5 27.5 142.5 32.5 {name=run dir=out}
T {run} 115 24 0 1 0.2 0.2 {}
L 4 120 50 140 50 {}
B 5 137.5 47.5 142.5 52.5 {name=step0 dir=out}
T {step0} 115 44 0 1 0.2 0.2 {}
L 4 120 70 140 70 {}
B 5 137.5 67.5 142.5 72.5 {name=step1 dir=out}
T {step1} 115 64 0 1 0.2 0.2 {}
L 4 120 90 140 90 {}
B 5 137.5 87.5 142.5 92.5 {name=step2 dir=out}
T {step2} 115 84 0 1 0.2 0.2 {}
L 4 120 110 140 110 {}
B 5 137.5 107.5 142.5 112.5 {name=bypass dir=out}
T {bypass} 115 104 0 1 0.2 0.2 {}
L 4 120 130 140 130 {}
B 5 137.5 127.5 142.5 132.5 {name=hold dir=out}
T {hold} 115 124 0 1 0.2 0.2 {}
L 4 120 150 140 150 {}
B 5 137.5 147.5 142.5 152.5 {name=release dir=out}
T {release} 115 144 0 1 0.2 0.2 {}
L 4 120 170 140 170 {}
B 5 137.5 167.5 142.5 172.5 {name=discharge dir=out}
T {discharge} 115 164 0 1 0.2 0.2 {}
L 4 120 190 140 190 {}
B 5 137.5 187.5 142.5 192.5 {name=settle dir=out}
T {settle} 115 184 0 1 0.2 0.2 {}
L 4 -140 90 -120 90 {}
B 5 -142.5 87.5 -137.5 92.5 {name=VDD dir=inout}
T {VDD} -115 84 0 0 0.2 0.2 {}
L 4 -140 110 -120 110 {}
B 5 -142.5 107.5 -137.5 112.5 {name=VSS dir=inout}
T {VSS} -115 104 0 0 0.2 0.2 {}
