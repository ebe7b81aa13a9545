v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {MN1 to MN6 are deep n-well nmos: the body pin is the p-well, tied to VDD, and every deep n-well is tied to vout.
The p-well to deep n-well junction is reverse biased by vout - VDD and is left out, because the kit diode_pw2dn
gets a series resistance near 1e-11 Ohm at these areas and its round-off spoils the supply current by tens of uA.} -1240 -980 0 0 0.3 0.3 {}
C {iopin.sym} -1440 -760 0 0 {name=p1 lab=VDD}
C {iopin.sym} -1440 -730 0 0 {name=p2 lab=VSS}
C {iopin.sym} -1440 -700 0 0 {name=p3 lab=vout}
C {ipin.sym} -1440 -670 0 0 {name=p4 lab=up1_n}
C {ipin.sym} -1440 -640 0 0 {name=p5 lab=down1}
C {ipin.sym} -1440 -610 0 0 {name=p6 lab=weak1_n}
C {ipin.sym} -1440 -580 0 0 {name=p7 lab=up2_n}
C {ipin.sym} -1440 -550 0 0 {name=p8 lab=down2}
C {ipin.sym} -1440 -520 0 0 {name=p9 lab=weak2_n}
C {ipin.sym} -1440 -490 0 0 {name=p10 lab=cka_n}
C {ipin.sym} -1440 -460 0 0 {name=p11 lab=ckb_n}
C {opin.sym} -1440 -430 0 0 {name=p12 lab=v1}
C {opin.sym} -1440 -400 0 0 {name=p13 lab=v2}
C {opin.sym} -1440 -370 0 0 {name=p14 lab=gp1}
C {opin.sym} -1440 -340 0 0 {name=p15 lab=gp2}
C {opin.sym} -1440 -310 0 0 {name=p16 lab=b1}
C {opin.sym} -1440 -280 0 0 {name=p17 lab=b2}

B 4 -380 -800 380 -540 {dash=5 fill=false}
T {transfer pair} -370 -795 0 0 0.35 0.35 {layer=4}
B 4 -380 -520 380 -240 {dash=5 fill=false}
T {precharge pair} -370 -515 0 0 0.35 0.35 {layer=4}
B 4 -640 -560 -400 -340 {dash=5 fill=false}
T {flying capacitor} -630 -555 0 0 0.35 0.35 {layer=4}
B 4 400 -560 640 -340 {dash=5 fill=false}
T {flying capacitor} 410 -555 0 0 0.35 0.35 {layer=4}
B 4 -1300 -640 -660 -240 {dash=5 fill=false}
T {final buffers of C1} -1290 -635 0 0 0.35 0.35 {layer=4}
B 4 660 -640 1300 -240 {dash=5 fill=false}
T {final buffers of C2} 670 -635 0 0 0.35 0.35 {layer=4}
B 4 -900 -120 900 330 {dash=5 fill=false}
T {auxiliary branch: CA and CB, precharge pair MN3 MN4, gate inverters MP5 MN5 and MP6 MN6} -890 -115 0 0 0.35 0.35 {layer=4}
B 4 -760 380 -260 700 {dash=5 fill=false}
T {buffer of CA} -750 385 0 0 0.35 0.35 {layer=4}
B 4 260 380 760 700 {dash=5 fill=false}
T {buffer of CB} 270 385 0 0 0.35 0.35 {layer=4}

C {sky130_fd_pr/pfet_01v8.sym} -300 -600 0 0 {name=MP1
L=0.15
W=10
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -320 -600 0 0 {name=l1 sig_type=std_logic lab=gp1}
C {lab_pin.sym} -280 -600 0 1 {name=l2 sig_type=std_logic lab=vout}
T {about 500 Ohm from C1 to vout
at the slow corner} -360 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -600 0 1 {name=MP2
L=0.15
W=10
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 -600 0 1 {name=l3 sig_type=std_logic lab=gp2}
C {lab_pin.sym} 280 -600 0 0 {name=l4 sig_type=std_logic lab=vout}
T {about 500 Ohm from C2 to vout
at the slow corner} 200 -700 0 0 0.2 0.2 {}
N -280 -630 -280 -680 {lab=vout}
N -280 -680 0 -680 {lab=vout}
N 0 -680 280 -680 {lab=vout}
N 280 -680 280 -630 {lab=vout}
N 0 -680 0 -740 {lab=vout}
C {lab_pin.sym} 0 -740 0 1 {name=l5 sig_type=std_logic lab=vout}

C {sky130_fd_pr/nfet_01v8.sym} -260 -350 0 1 {name=MN1
L=0.15
W=8
nf=2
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
C {lab_pin.sym} -280 -350 0 0 {name=l6 sig_type=std_logic lab=VDD}
T {refills C1 within a
slow start-up edge} -370 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 -350 0 0 {name=MN2
L=0.15
W=8
nf=2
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
C {lab_pin.sym} 280 -350 0 1 {name=l7 sig_type=std_logic lab=VDD}
T {refills C2 within a
slow start-up edge} 270 -300 0 0 0.2 0.2 {}
N -280 -570 -280 -480 {lab=v1}
N -280 -480 -280 -380 {lab=v1}
N -280 -480 120 -480 {lab=v1}
N 120 -480 120 -350 {lab=v1}
N 120 -350 240 -350 {lab=v1}
N 280 -570 280 -480 {lab=v2}
N 280 -480 280 -450 {lab=v2}
N 280 -450 280 -380 {lab=v2}
N 280 -450 -120 -450 {lab=v2}
N -120 -450 -120 -350 {lab=v2}
N -120 -350 -240 -350 {lab=v2}
N -280 -320 -280 -280 {lab=VDD}
N -280 -280 0 -280 {lab=VDD}
N 0 -280 280 -280 {lab=VDD}
N 280 -280 280 -320 {lab=VDD}
N 0 -280 0 -260 {lab=VDD}
C {lab_pin.sym} 0 -260 0 1 {name=l8 sig_type=std_logic lab=VDD}

N -280 -480 -440 -480 {lab=v1}
N -440 -480 -440 -500 {lab=v1}
C {lab_pin.sym} -440 -500 0 1 {name=l9 sig_type=std_logic lab=v1}
C {sky130_fd_pr/cap_mim_m3_1.sym} -440 -450 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=22 spiceprefix=X}
T {22 units of 30 x 30 um,
40 pF: 63 mV drop at 10 uA} -630 -400 0 0 0.2 0.2 {}
N 280 -480 440 -480 {lab=v2}
N 440 -480 440 -500 {lab=v2}
C {lab_pin.sym} 440 -500 0 1 {name=l10 sig_type=std_logic lab=v2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 440 -450 0 0 {name=C2 model=cap_mim_m3_1 W=30 L=30 MF=22 spiceprefix=X}
T {22 units of 30 x 30 um,
40 pF: 63 mV drop at 10 uA} 410 -400 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_hvt.sym} -820 -520 2 1 {name=MPU1
L=0.15
W=25
nf=5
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
C {lab_pin.sym} -800 -550 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -840 -520 0 0 {name=l12 sig_type=std_logic lab=up1_n}
C {lab_pin.sym} -800 -520 0 1 {name=l13 sig_type=std_logic lab=VDD}
T {in series with MP1 while charge
moves, 0.4 pF edge} -900 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -820 -360 0 0 {name=MND1
L=0.15
W=10
nf=2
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
C {lab_pin.sym} -840 -360 0 0 {name=l14 sig_type=std_logic lab=down1}
C {lab_pin.sym} -800 -360 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -800 -330 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {carries the refill of C1,
matches MPU1} -900 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} -1120 -520 2 1 {name=MPW1
L=2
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
C {lab_pin.sym} -1100 -550 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -1140 -520 0 0 {name=l18 sig_type=std_logic lab=weak1_n}
C {lab_pin.sym} -1100 -520 0 1 {name=l19 sig_type=std_logic lab=VDD}
T {soft start, about
100 ns rise of b1} -1220 -610 0 0 0.2 0.2 {}
N -800 -490 -800 -420 {lab=b1}
N -800 -420 -800 -390 {lab=b1}
N -1100 -490 -1100 -420 {lab=b1}
N -1100 -420 -800 -420 {lab=b1}
N -800 -420 -560 -420 {lab=b1}
N -560 -420 -440 -420 {lab=b1}
N -560 -420 -560 -440 {lab=b1}
C {lab_pin.sym} -560 -440 0 0 {name=l20 sig_type=std_logic lab=b1}

C {sky130_fd_pr/pfet_01v8_hvt.sym} 820 -520 2 0 {name=MPU2
L=0.15
W=25
nf=5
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
C {lab_pin.sym} 800 -550 0 0 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 840 -520 0 1 {name=l22 sig_type=std_logic lab=up2_n}
C {lab_pin.sym} 800 -520 0 0 {name=l23 sig_type=std_logic lab=VDD}
T {in series with MP2 while charge
moves, 0.4 pF edge} 700 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 -360 0 1 {name=MND2
L=0.15
W=10
nf=2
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
C {lab_pin.sym} 840 -360 0 1 {name=l24 sig_type=std_logic lab=down2}
C {lab_pin.sym} 800 -360 0 0 {name=l25 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 -330 0 0 {name=l26 sig_type=std_logic lab=VSS}
T {carries the refill of C2,
matches MPU2} 740 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1120 -520 2 0 {name=MPW2
L=2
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
C {lab_pin.sym} 1100 -550 0 0 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1140 -520 0 1 {name=l28 sig_type=std_logic lab=weak2_n}
C {lab_pin.sym} 1100 -520 0 0 {name=l29 sig_type=std_logic lab=VDD}
T {soft start, about
100 ns rise of b2} 1060 -610 0 0 0.2 0.2 {}
N 800 -490 800 -420 {lab=b2}
N 800 -420 800 -390 {lab=b2}
N 1100 -490 1100 -420 {lab=b2}
N 1100 -420 800 -420 {lab=b2}
N 800 -420 560 -420 {lab=b2}
N 560 -420 440 -420 {lab=b2}
N 560 -420 560 -440 {lab=b2}
C {lab_pin.sym} 560 -440 0 1 {name=l30 sig_type=std_logic lab=b2}

C {sky130_fd_pr/nfet_01v8.sym} -260 200 0 1 {name=MN3
L=0.15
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
C {lab_pin.sym} -280 200 0 0 {name=l31 sig_type=std_logic lab=VDD}
T {restores the small
charge va loses} -370 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 200 0 0 {name=MN4
L=0.15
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
C {lab_pin.sym} 280 200 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {restores the small
charge vb loses} 270 240 0 0 0.2 0.2 {}
N -280 60 -280 170 {lab=va}
N -280 60 120 60 {lab=va}
N 120 60 120 200 {lab=va}
N 120 200 240 200 {lab=va}
N 280 60 280 90 {lab=vb}
N 280 90 280 170 {lab=vb}
N 280 90 -120 90 {lab=vb}
N -120 90 -120 200 {lab=vb}
N -120 200 -240 200 {lab=vb}
N -280 230 -280 270 {lab=VDD}
N -280 270 0 270 {lab=VDD}
N 0 270 280 270 {lab=VDD}
N 280 270 280 230 {lab=VDD}
N 0 270 0 290 {lab=VDD}
C {lab_pin.sym} 0 290 0 1 {name=l33 sig_type=std_logic lab=VDD}

N -280 60 -440 60 {lab=va}
N -440 60 -600 60 {lab=va}
N -440 60 -440 90 {lab=va}
C {sky130_fd_pr/cap_mim_m3_1.sym} -440 120 0 0 {name=CA model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} -440 150 0 1 {name=l34 sig_type=std_logic lab=bottom_a}
T {1 pF, 50 times the
gate load on va} -560 180 0 0 0.2 0.2 {}
N 280 60 440 60 {lab=vb}
N 440 60 600 60 {lab=vb}
N 440 60 440 90 {lab=vb}
C {sky130_fd_pr/cap_mim_m3_1.sym} 440 120 0 0 {name=CB model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 440 150 0 1 {name=l35 sig_type=std_logic lab=bottom_b}
T {1 pF, 50 times the
gate load on vb} 410 180 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_hvt.sym} -660 -20 2 0 {name=MP5
L=0.15
W=2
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
C {lab_pin.sym} -680 -50 0 0 {name=l36 sig_type=std_logic lab=vout}
C {lab_pin.sym} -680 -20 0 0 {name=l37 sig_type=std_logic lab=vout}
T {pulls gp1 to vout
within 1 ns} -880 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -660 140 0 1 {name=MN5
L=0.15
W=2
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
C {lab_pin.sym} -680 170 0 0 {name=l38 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -680 140 0 0 {name=l39 sig_type=std_logic lab=VDD}
T {pulls gp1 to VDD
within 1 ns} -880 190 0 0 0.2 0.2 {}
N -680 10 -680 60 {lab=gp1}
N -680 60 -680 110 {lab=gp1}
N -680 60 -800 60 {lab=gp1}
C {lab_pin.sym} -800 60 0 0 {name=l40 sig_type=std_logic lab=gp1}
N -640 -20 -600 -20 {lab=va}
N -600 -20 -600 60 {lab=va}
C {lab_pin.sym} -600 -20 0 1 {name=l58 sig_type=std_logic lab=va}
N -600 60 -600 140 {lab=va}
N -600 140 -640 140 {lab=va}

C {sky130_fd_pr/pfet_01v8_hvt.sym} 660 -20 2 1 {name=MP6
L=0.15
W=2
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
C {lab_pin.sym} 680 -50 0 1 {name=l41 sig_type=std_logic lab=vout}
C {lab_pin.sym} 680 -20 0 1 {name=l42 sig_type=std_logic lab=vout}
T {pulls gp2 to vout
within 1 ns} 740 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 140 0 0 {name=MN6
L=0.15
W=2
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
C {lab_pin.sym} 680 170 0 1 {name=l43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 680 140 0 1 {name=l44 sig_type=std_logic lab=VDD}
T {pulls gp2 to VDD
within 1 ns} 740 190 0 0 0.2 0.2 {}
N 680 10 680 60 {lab=gp2}
N 680 60 680 110 {lab=gp2}
N 680 60 800 60 {lab=gp2}
C {lab_pin.sym} 800 60 0 1 {name=l45 sig_type=std_logic lab=gp2}
N 640 -20 600 -20 {lab=vb}
N 600 -20 600 60 {lab=vb}
C {lab_pin.sym} 600 -20 0 0 {name=l59 sig_type=std_logic lab=vb}
N 600 60 600 140 {lab=vb}
N 600 140 640 140 {lab=vb}

C {sky130_fd_pr/pfet_01v8_hvt.sym} -460 460 2 1 {name=MPA
L=0.15
W=2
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
C {lab_pin.sym} -440 430 0 1 {name=l46 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -440 460 0 1 {name=l47 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -460 620 0 0 {name=MNA
L=0.15
W=1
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
C {lab_pin.sym} -440 650 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -440 620 0 1 {name=l49 sig_type=std_logic lab=VSS}
T {MPA and MNA: CA only
sees the load of va} -740 420 0 0 0.2 0.2 {}
N -440 490 -440 540 {lab=bottom_a}
N -440 540 -440 590 {lab=bottom_a}
N -440 540 -340 540 {lab=bottom_a}
C {lab_pin.sym} -340 540 0 1 {name=l50 sig_type=std_logic lab=bottom_a}
N -480 460 -540 460 {lab=cka_n}
N -540 460 -540 540 {lab=cka_n}
N -540 540 -540 620 {lab=cka_n}
N -540 620 -480 620 {lab=cka_n}
N -540 540 -620 540 {lab=cka_n}
C {lab_pin.sym} -620 540 0 0 {name=l51 sig_type=std_logic lab=cka_n}

C {sky130_fd_pr/pfet_01v8_hvt.sym} 460 460 2 0 {name=MPB
L=0.15
W=2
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
C {lab_pin.sym} 440 430 0 0 {name=l52 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 440 460 0 0 {name=l53 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 460 620 0 1 {name=MNB
L=0.15
W=1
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
C {lab_pin.sym} 440 650 0 0 {name=l54 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 620 0 0 {name=l55 sig_type=std_logic lab=VSS}
T {MPB and MNB: CB only
sees the load of vb} 560 420 0 0 0.2 0.2 {}
N 440 490 440 540 {lab=bottom_b}
N 440 540 440 590 {lab=bottom_b}
N 440 540 340 540 {lab=bottom_b}
C {lab_pin.sym} 340 540 0 0 {name=l56 sig_type=std_logic lab=bottom_b}
N 480 460 540 460 {lab=ckb_n}
N 540 460 540 540 {lab=ckb_n}
N 540 540 540 620 {lab=ckb_n}
N 540 620 480 620 {lab=ckb_n}
N 540 540 620 540 {lab=ckb_n}
C {lab_pin.sym} 620 540 0 1 {name=l57 sig_type=std_logic lab=ckb_n}
