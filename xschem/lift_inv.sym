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
L 4 -20 -20 -20 20 {}
L 4 -20 -20 15 0 {}
L 4 -20 20 15 0 {}
L 4 -40 0 -20 0 {}
L 4 25 0 40 0 {}
L 4 0 -40 0 -10 {}
L 4 0 10 0 40 {}
A 4 20 0 5 0 360 {}
B 5 -2.5 -42.5 2.5 -37.5 {name=VDD dir=inout}
B 5 -2.5 37.5 2.5 42.5 {name=VSS dir=inout}
B 5 -42.5 -2.5 -37.5 2.5 {name=a dir=in}
B 5 37.5 -2.5 42.5 2.5 {name=y dir=out}
T {@name} 5 -30 0 0 0.2 0.2 {}
T {@symname} 5 20 0 0 0.2 0.2 {}
