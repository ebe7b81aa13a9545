v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -160 -120 0 0 {name=p1 lab=VDD}
C {iopin.sym} -160 -90 0 0 {name=p2 lab=VSS}
C {ipin.sym} -160 0 0 0 {name=p3 lab=a}
C {opin.sym} 120 0 0 0 {name=p4 lab=y}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -50 0 0 {name=MP
L=0.15
W=1.3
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
C {sky130_fd_pr/nfet_01v8.sym} 0 50 0 0 {name=MN
L=0.15
W=0.65
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -20 -50 0 0 {name=l1 lab=a}
C {lab_pin.sym} 20 -80 2 0 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -50 2 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -20 2 0 {name=l4 lab=y}
C {lab_pin.sym} -20 50 0 0 {name=l5 lab=a}
C {lab_pin.sym} 20 20 2 0 {name=l6 lab=y}
C {lab_pin.sym} 20 50 2 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 80 2 0 {name=l8 lab=VSS}
T {hvt, off at rest; twice the NMOS width for even edges into 30 fF} 40 -70 0 0 0.2 0.2 {}
T {edges under 0.5 ns into a 30 fF output} 40 40 0 0 0.2 0.2 {}
