v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -160 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 -130 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 -60 0 0 {name=p3 lab=a}
C {ipin.sym} -200 -30 0 0 {name=p4 lab=b}
C {opin.sym} 260 -30 0 0 {name=p5 lab=y}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -80 0 0 {name=MPA
L=0.15
W=1.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 140 -80 0 0 {name=MPB
L=0.15
W=1.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 0 40 0 0 {name=MNA
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'W * 0.145'"
ps="'W + 0.29'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 0 140 0 0 {name=MNB
L=0.15
W=0.84
nf=1
mult=1
ad="'W * 0.145'"
pd="'W + 0.29'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -20 -80 0 0 {name=l1 lab=a}
C {lab_pin.sym} 20 -110 2 0 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -80 2 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -50 2 0 {name=l4 lab=y}
C {lab_pin.sym} 120 -80 0 0 {name=l5 lab=b}
C {lab_pin.sym} 160 -110 2 0 {name=l6 lab=VDD}
C {lab_pin.sym} 160 -80 2 0 {name=l7 lab=VDD}
C {lab_pin.sym} 160 -50 2 0 {name=l8 lab=y}
C {lab_pin.sym} -20 40 0 0 {name=l9 lab=a}
C {lab_pin.sym} 20 10 2 0 {name=l10 lab=y}
C {lab_pin.sym} 20 40 2 0 {name=l11 lab=VSS}
C {lab_pin.sym} 20 70 2 0 {name=l12 lab=stack}
C {lab_pin.sym} -20 140 0 0 {name=l13 lab=b}
C {lab_pin.sym} 20 110 2 0 {name=l14 lab=stack}
C {lab_pin.sym} 20 140 2 0 {name=l15 lab=VSS}
C {lab_pin.sym} 20 170 2 0 {name=l16 lab=VSS}
T {hvt, off at rest} 40 -140 0 0 0.2 0.2 {}
T {series pair, wider than the inverter NMOS
so the fall matches its edge} 60 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 140 140 0 0 {name=MCS
L=2
W=1
nf=1
mult=1
ad="'W * 0.29'"
pd="'2 * (W + 0.29)'"
as="'W * 0.29'"
ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 120 140 0 0 {name=lMCSg lab=stack}
C {lab_pin.sym} 160 110 2 0 {name=lMCSd lab=VDD}
C {lab_pin.sym} 160 140 2 0 {name=lMCSb lab=VDD}
C {lab_pin.sym} 160 170 2 0 {name=lMCSs lab=VDD}
T {gate capacitor, about 17 fF on the stack node
so the lower device's charge and overlap cannot
kick it more than 0.05 V outside the rails} 180 170 0 0 0.2 0.2 {}
