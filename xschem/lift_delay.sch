v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -240 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -240 -170 0 0 {name=p2 lab=VSS}
C {ipin.sym} -240 -100 0 0 {name=p3 lab=in}
C {opin.sym} 400 -100 0 0 {name=p4 lab=out}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -140 0 0 {name=MPS
L=0.15
W=0.42
nf=1
mult=1
ad="'W * 0.145'"
pd="'W + 0.29'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 0 -60 0 0 {name=MPL
L=0.8
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'W * 0.145'"
ps="'W + 0.29'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=MNL
L=3.15
W=0.42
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
C {sky130_fd_pr/nfet_01v8.sym} 0 140 0 0 {name=MNS
L=0.15
W=0.42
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 0 0 0 {name=C1 model=cap_mim_m3_1 W=5.6 L=5.6 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 240 -60 0 0 {name=MP2
L=1
W=0.42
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
C {sky130_fd_pr/nfet_01v8.sym} 240 60 0 0 {name=MN2
L=1
W=0.84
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
C {lab_pin.sym} -20 -140 0 0 {name=l1 lab=in}
C {lab_pin.sym} 20 -170 2 0 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -140 2 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -110 2 0 {name=l4 lab=pstack}
C {lab_pin.sym} -20 -60 0 0 {name=l5 lab=VSS}
C {lab_pin.sym} 20 -90 2 0 {name=l6 lab=pstack}
C {lab_pin.sym} 20 -60 2 0 {name=l7 lab=VDD}
C {lab_pin.sym} 20 -30 2 0 {name=l8 lab=mid}
C {lab_pin.sym} -20 60 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 20 30 2 0 {name=l10 lab=mid}
C {lab_pin.sym} 20 60 2 0 {name=l11 lab=VSS}
C {lab_pin.sym} 20 90 2 0 {name=l12 lab=nstack}
C {lab_pin.sym} -20 140 0 0 {name=l13 lab=in}
C {lab_pin.sym} 20 110 2 0 {name=l14 lab=nstack}
C {lab_pin.sym} 20 140 2 0 {name=l15 lab=VSS}
C {lab_pin.sym} 20 170 2 0 {name=l16 lab=VSS}
C {lab_pin.sym} 120 -30 2 0 {name=l17 lab=mid}
C {lab_pin.sym} 120 30 2 0 {name=l18 lab=VSS}
C {lab_pin.sym} 220 -60 0 0 {name=l19 lab=mid}
C {lab_pin.sym} 260 -90 2 0 {name=l20 lab=VDD}
C {lab_pin.sym} 260 -60 2 0 {name=l21 lab=VDD}
C {lab_pin.sym} 260 -30 2 0 {name=l22 lab=out}
C {lab_pin.sym} 220 60 0 0 {name=l23 lab=mid}
C {lab_pin.sym} 260 30 2 0 {name=l24 lab=out}
C {lab_pin.sym} 260 60 2 0 {name=l25 lab=VSS}
C {lab_pin.sym} 260 90 2 0 {name=l26 lab=VSS}
T {hvt switch, off at rest} 40 -170 0 0 0.2 0.2 {}
T {always on; 0.8 um long, which with
C1 sets the falling delay near 10 ns} 40 -80 0 0 0.2 0.2 {}
T {always on; 3.15 um long, which with C1
sets the rising delay near 10 ns. Its channel
charge is drawn from mid when nstack falls,
and at 6.3 um it took mid 0.13 V above VDD} 40 40 0 0 0.2 0.2 {}
T {minimum switch; the starving device
sits on the mid side so no stack charge
is dumped onto mid at an edge} 40 140 0 0 0.2 0.2 {}
T {about 66 fF, twice the old 34 fF, so the
long devices are half as long and their
kick on mid a quarter; cell near 0.55 uW} 140 -10 0 0 0.2 0.2 {}
T {long channel limits the crowbar current
while mid ramps slowly; hvt PMOS. MN2 is
0.84 wide to hold out low against the
Miller charge of the gates it drives} 280 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 -120 0 0 {name=MCP
L=1
W=0.42
nf=1
mult=1
ad="'W * 0.29'"
pd="'2 * (W + 0.29)'"
as="'W * 0.29'"
ps="'2 * (W + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -220 -120 0 0 {name=lMCPg lab=pstack}
C {lab_pin.sym} -180 -150 2 0 {name=lMCPd lab=VSS}
C {lab_pin.sym} -180 -120 2 0 {name=lMCPb lab=VSS}
C {lab_pin.sym} -180 -90 2 0 {name=lMCPs lab=VSS}
T {gate capacitor on pstack, which the
switch's overlap otherwise kicks above VDD} -160 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 60 0 0 {name=MCO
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
C {lab_pin.sym} 460 60 0 0 {name=lMCOg lab=out}
C {lab_pin.sym} 500 30 2 0 {name=lMCOd lab=VDD}
C {lab_pin.sym} 500 60 2 0 {name=lMCOb lab=VDD}
C {lab_pin.sym} 500 90 2 0 {name=lMCOs lab=VDD}
T {gate capacitor on out, full while out is
low; the next gates' Miller charge took out
0.085 V below VSS at ff when in rose} 520 90 0 0 0.2 0.2 {}
