v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -80 100 -80 {}
L 4 100 -80 100 80 {}
L 4 100 80 -100 80 {}
L 4 -100 80 -100 -80 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
L 4 100 -40 120 -40 {}
L 4 -120 -40 -100 -40 {}
L 4 -120 -10 -100 -10 {}
L 4 -120 20 -100 20 {}
L 4 -120 50 -100 50 {}
L 4 -120 -70 -100 -70 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
B 5 117.5 -42.5 122.5 -37.5 {name=vout dir=inout}
B 5 -122.5 -42.5 -117.5 -37.5 {name=gp1 dir=in}
B 5 -122.5 -12.5 -117.5 -7.5 {name=hold dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=release dir=in}
B 5 -122.5 47.5 -117.5 52.5 {name=discharge dir=in}
B 5 -122.5 -72.5 -117.5 -67.5 {name=gp2 dir=in}
T {@symname} -60 -70 0 0 0.25 0.25 {}
T {@name} 60 90 0 0 0.2 0.2 {}
T {VDD} 5 -78 0 0 0.15 0.15 {}
T {VSS} 5 62 0 0 0.15 0.15 {}
T {vout} 95 -48 0 1 0.15 0.15 {}
T {gp1} -95 -48 0 0 0.15 0.15 {}
T {hold} -95 -18 0 0 0.15 0.15 {}
T {release} -95 12 0 0 0.15 0.15 {}
T {discharge} -95 42 0 0 0.15 0.15 {}
T {gp2} -95 -78 0 0 0.15 0.15 {}
