v {xschem version=3.4.5 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -30 -20 30 -20 30 20 -30 20 -30 -20 {}
L 4 -40 0 -30 0 {}
L 4 30 0 40 0 {}
L 4 0 -40 0 -20 {}
L 4 0 20 0 40 {}
B 5 -2.5 -42.5 2.5 -37.5 {name=VDD dir=inout}
B 5 -2.5 37.5 2.5 42.5 {name=VSS dir=inout}
B 5 -42.5 -2.5 -37.5 2.5 {name=in dir=in}
B 5 37.5 -2.5 42.5 2.5 {name=out dir=out}
T {delay} -15 -6 0 0 0.2 0.2 {}
T {@name} 5 -35 0 0 0.2 0.2 {}
T {@symname} 5 25 0 0 0.2 0.2 {}
