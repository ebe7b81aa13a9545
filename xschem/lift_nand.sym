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
L 4 -20 -20 0 -20 {}
L 4 -20 20 0 20 {}
A 4 0 0 20 270 180 {}
A 4 25 0 5 0 360 {}
L 4 -40 -10 -20 -10 {}
L 4 -40 10 -20 10 {}
L 4 30 0 40 0 {}
L 4 0 -40 0 -20 {}
L 4 0 20 0 40 {}
B 5 -2.5 -42.5 2.5 -37.5 {name=VDD dir=inout}
B 5 -2.5 37.5 2.5 42.5 {name=VSS dir=inout}
B 5 -42.5 -12.5 -37.5 -7.5 {name=a dir=in}
B 5 -42.5 7.5 -37.5 12.5 {name=b dir=in}
B 5 37.5 -2.5 42.5 2.5 {name=y dir=out}
T {@name} 5 -35 0 0 0.2 0.2 {}
T {@symname} 5 25 0 0 0.2 0.2 {}
