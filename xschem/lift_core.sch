v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {MN1 to MN6, MQ, MR and MS are deep n-well nmos: the body pin is the p-well, tied to VDD, and every deep n-well is tied to vout.
MB1 and MB2 sit in deep n-wells of their own at vout, with the p-well at their own plate.
The p-well to deep n-well junction is reverse biased by vout - VDD and is left out, because the kit diode_pw2dn
gets a series resistance near 1e-11 Ohm at these areas and its round-off spoils the supply current by tens of uA.} -1240 -980 0 0 0.3 0.3 {}
C {iopin.sym} -1440 -1160 0 0 {name=p1 lab=VDD}
C {iopin.sym} -1440 -1130 0 0 {name=p2 lab=VSS}
C {iopin.sym} -1440 -1100 0 0 {name=p3 lab=vout}
C {ipin.sym} -1440 -1070 0 0 {name=p4 lab=up1_n0}
C {ipin.sym} -1440 -1040 0 0 {name=p5 lab=up1_n1}
C {ipin.sym} -1440 -1010 0 0 {name=p6 lab=up1_n2}
C {ipin.sym} -1440 -980 0 0 {name=p7 lab=up1_n3}
C {ipin.sym} -1440 -950 0 0 {name=p8 lab=down1_0}
C {ipin.sym} -1440 -920 0 0 {name=p9 lab=down1_1}
C {ipin.sym} -1440 -890 0 0 {name=p10 lab=down1_2}
C {ipin.sym} -1440 -860 0 0 {name=p11 lab=down1_3}
C {ipin.sym} -1440 -830 0 0 {name=p12 lab=up2_n0}
C {ipin.sym} -1440 -800 0 0 {name=p13 lab=up2_n1}
C {ipin.sym} -1440 -770 0 0 {name=p14 lab=up2_n2}
C {ipin.sym} -1440 -740 0 0 {name=p15 lab=up2_n3}
C {ipin.sym} -1440 -710 0 0 {name=p16 lab=down2_0}
C {ipin.sym} -1440 -680 0 0 {name=p17 lab=down2_1}
C {ipin.sym} -1440 -650 0 0 {name=p18 lab=down2_2}
C {ipin.sym} -1440 -620 0 0 {name=p19 lab=down2_3}
C {ipin.sym} -1440 -590 0 0 {name=p20 lab=cka_n}
C {ipin.sym} -1440 -560 0 0 {name=p21 lab=ckb_n}
C {ipin.sym} -1440 -530 0 0 {name=p22 lab=kick1_n}
C {ipin.sym} -1440 -500 0 0 {name=p23 lab=kick2_n}
C {ipin.sym} -1440 -470 0 0 {name=p24 lab=refill1_n}
C {ipin.sym} -1440 -440 0 0 {name=p25 lab=refill2_n}
C {ipin.sym} -1440 -410 0 0 {name=p26 lab=hold1_1}
C {ipin.sym} -1440 -380 0 0 {name=p27 lab=hold1_2}
C {ipin.sym} -1440 -350 0 0 {name=p28 lab=hold1_3}
C {ipin.sym} -1440 -320 0 0 {name=p29 lab=hold2_1}
C {ipin.sym} -1440 -290 0 0 {name=p30 lab=hold2_2}
C {ipin.sym} -1440 -260 0 0 {name=p31 lab=hold2_3}
C {opin.sym} -1440 -230 0 0 {name=p32 lab=v1}
C {opin.sym} -1440 -200 0 0 {name=p33 lab=v2}
C {opin.sym} -1440 -170 0 0 {name=p34 lab=gp1}
C {opin.sym} -1440 -140 0 0 {name=p35 lab=gp2}
C {opin.sym} -1440 -110 0 0 {name=p36 lab=b1}
C {opin.sym} -1440 -80 0 0 {name=p37 lab=b2}

B 4 -380 -800 380 -540 {dash=5 fill=false}
T {transfer pair} -370 -795 0 0 0.35 0.35 {layer=4}
B 4 -380 -520 380 -240 {dash=5 fill=false}
T {precharge pair} -370 -515 0 0 0.35 0.35 {layer=4}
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
T {refills C1 in steady state} -370 -300 0 0 0.2 0.2 {}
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
T {refills C2 in steady state} 270 -300 0 0 0.2 0.2 {}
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
N 280 -480 440 -480 {lab=v2}
N 440 -480 440 -500 {lab=v2}
C {lab_pin.sym} 440 -500 0 1 {name=l10 sig_type=std_logic lab=v2}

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

C {sky130_fd_pr/pfet_01v8.sym} -660 -20 2 0 {name=MP5
L=0.15
W=4
nf=1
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
C {lab_pin.sym} -680 -50 0 0 {name=l36 sig_type=std_logic lab=vout}
C {lab_pin.sym} -680 -20 0 0 {name=l37 sig_type=std_logic lab=vout}
T {standard threshold: pulls gp1 to vout
within one delay at vout - VDD = 0.45 VDD} -880 -60 0 0 0.2 0.2 {}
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

C {sky130_fd_pr/pfet_01v8.sym} 660 -20 2 1 {name=MP6
L=0.15
W=4
nf=1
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
C {lab_pin.sym} 680 -50 0 1 {name=l41 sig_type=std_logic lab=vout}
C {lab_pin.sym} 680 -20 0 1 {name=l42 sig_type=std_logic lab=vout}
T {standard threshold: pulls gp2 to vout
within one delay at vout - VDD = 0.45 VDD} 740 -60 0 0 0.2 0.2 {}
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

B 4 -3000 -980 -1560 -100 {dash=5 fill=false}
T {flying capacitor C1 in four groups and their final buffers} -2990 -975 0 0 0.35 0.35 {layer=4}
C {sky130_fd_pr/cap_mim_m3_1.sym} -2900 -860 0 0 {name=C1_0 model=cap_mim_m3_1 W=30 L=30 MF=3 spiceprefix=X}
N -2900 -890 -2900 -910 {lab=v1}
C {lab_pin.sym} -2900 -910 0 1 {name=l101 sig_type=std_logic lab=v1}
N -2900 -830 -2900 -810 {lab=b1}
C {lab_pin.sym} -2900 -810 0 1 {name=l102 sig_type=std_logic lab=b1}
T {3 units of 30 x 30 um,
group 0, driven on every stroke} -2880 -870 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} -2900 -560 0 0 {name=MPU1_0
L=0.15
W=3.5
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
N -2880 -590 -2880 -610 {lab=b1}
C {lab_pin.sym} -2880 -610 0 1 {name=l103 sig_type=std_logic lab=b1}
N -2920 -560 -2940 -560 {lab=up1_n0}
C {lab_pin.sym} -2940 -560 0 0 {name=l104 sig_type=std_logic lab=up1_n0}
N -2880 -530 -2880 -510 {lab=VDD}
C {lab_pin.sym} -2880 -510 0 1 {name=l105 sig_type=std_logic lab=VDD}
N -2880 -560 -2850 -560 {lab=VDD}
C {lab_pin.sym} -2850 -560 0 1 {name=l106 sig_type=std_logic lab=VDD}
T {25 um over 22 units,
scaled to the group} -2830 -605 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -2900 -300 0 0 {name=MND1_0
L=0.15
W=1.4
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
N -2880 -330 -2880 -350 {lab=b1}
C {lab_pin.sym} -2880 -350 0 1 {name=l107 sig_type=std_logic lab=b1}
N -2920 -300 -2940 -300 {lab=down1_0}
C {lab_pin.sym} -2940 -300 0 0 {name=l108 sig_type=std_logic lab=down1_0}
N -2880 -270 -2880 -250 {lab=VSS}
C {lab_pin.sym} -2880 -250 0 1 {name=l109 sig_type=std_logic lab=VSS}
N -2880 -300 -2850 -300 {lab=VSS}
C {lab_pin.sym} -2850 -300 0 1 {name=l110 sig_type=std_logic lab=VSS}
T {10 um over 22 units,
scaled to the group} -2830 -345 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -2560 -860 0 0 {name=C1_1 model=cap_mim_m3_1 W=30 L=30 MF=3 spiceprefix=X}
N -2560 -890 -2560 -910 {lab=v1}
C {lab_pin.sym} -2560 -910 0 1 {name=l111 sig_type=std_logic lab=v1}
N -2560 -830 -2560 -810 {lab=b1_1}
C {lab_pin.sym} -2560 -810 0 1 {name=l112 sig_type=std_logic lab=b1_1}
T {3 units of 30 x 30 um,
group 1, k + 1} -2540 -870 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} -2560 -560 0 0 {name=MPU1_1
L=0.15
W=3.5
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
N -2540 -590 -2540 -610 {lab=b1_1}
C {lab_pin.sym} -2540 -610 0 1 {name=l113 sig_type=std_logic lab=b1_1}
N -2580 -560 -2600 -560 {lab=up1_n1}
C {lab_pin.sym} -2600 -560 0 0 {name=l114 sig_type=std_logic lab=up1_n1}
N -2540 -530 -2540 -510 {lab=VDD}
C {lab_pin.sym} -2540 -510 0 1 {name=l115 sig_type=std_logic lab=VDD}
N -2540 -560 -2510 -560 {lab=VDD}
C {lab_pin.sym} -2510 -560 0 1 {name=l116 sig_type=std_logic lab=VDD}
T {same width per unit} -2490 -605 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -2560 -300 0 0 {name=MND1_1
L=0.15
W=1.4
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
N -2540 -330 -2540 -350 {lab=b1_1}
C {lab_pin.sym} -2540 -350 0 1 {name=l117 sig_type=std_logic lab=b1_1}
N -2580 -300 -2600 -300 {lab=down1_1}
C {lab_pin.sym} -2600 -300 0 0 {name=l118 sig_type=std_logic lab=down1_1}
N -2540 -270 -2540 -250 {lab=VSS}
C {lab_pin.sym} -2540 -250 0 1 {name=l119 sig_type=std_logic lab=VSS}
N -2540 -300 -2510 -300 {lab=VSS}
C {lab_pin.sym} -2510 -300 0 1 {name=l120 sig_type=std_logic lab=VSS}
T {same width per unit} -2490 -345 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -2220 -860 0 0 {name=C1_2 model=cap_mim_m3_1 W=30 L=30 MF=6 spiceprefix=X}
N -2220 -890 -2220 -910 {lab=v1}
C {lab_pin.sym} -2220 -910 0 1 {name=l121 sig_type=std_logic lab=v1}
N -2220 -830 -2220 -810 {lab=b1_2}
C {lab_pin.sym} -2220 -810 0 1 {name=l122 sig_type=std_logic lab=b1_2}
T {6 units of 30 x 30 um,
group 2, k + 2} -2200 -870 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} -2220 -560 0 0 {name=MPU1_2
L=0.15
W=7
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
N -2200 -590 -2200 -610 {lab=b1_2}
C {lab_pin.sym} -2200 -610 0 1 {name=l123 sig_type=std_logic lab=b1_2}
N -2240 -560 -2260 -560 {lab=up1_n2}
C {lab_pin.sym} -2260 -560 0 0 {name=l124 sig_type=std_logic lab=up1_n2}
N -2200 -530 -2200 -510 {lab=VDD}
C {lab_pin.sym} -2200 -510 0 1 {name=l125 sig_type=std_logic lab=VDD}
N -2200 -560 -2170 -560 {lab=VDD}
C {lab_pin.sym} -2170 -560 0 1 {name=l126 sig_type=std_logic lab=VDD}
T {same width per unit} -2150 -605 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -2220 -300 0 0 {name=MND1_2
L=0.15
W=2.8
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
N -2200 -330 -2200 -350 {lab=b1_2}
C {lab_pin.sym} -2200 -350 0 1 {name=l127 sig_type=std_logic lab=b1_2}
N -2240 -300 -2260 -300 {lab=down1_2}
C {lab_pin.sym} -2260 -300 0 0 {name=l128 sig_type=std_logic lab=down1_2}
N -2200 -270 -2200 -250 {lab=VSS}
C {lab_pin.sym} -2200 -250 0 1 {name=l129 sig_type=std_logic lab=VSS}
N -2200 -300 -2170 -300 {lab=VSS}
C {lab_pin.sym} -2170 -300 0 1 {name=l130 sig_type=std_logic lab=VSS}
T {same width per unit} -2150 -345 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1880 -860 0 0 {name=C1_3 model=cap_mim_m3_1 W=30 L=30 MF=12 spiceprefix=X}
N -1880 -890 -1880 -910 {lab=v1}
C {lab_pin.sym} -1880 -910 0 1 {name=l131 sig_type=std_logic lab=v1}
N -1880 -830 -1880 -810 {lab=b1_3}
C {lab_pin.sym} -1880 -810 0 1 {name=l132 sig_type=std_logic lab=b1_3}
T {12 units of 30 x 30 um,
group 3, k + 4} -1860 -870 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} -1880 -560 0 0 {name=MPU1_3
L=0.15
W=14
nf=4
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
N -1860 -590 -1860 -610 {lab=b1_3}
C {lab_pin.sym} -1860 -610 0 1 {name=l133 sig_type=std_logic lab=b1_3}
N -1900 -560 -1920 -560 {lab=up1_n3}
C {lab_pin.sym} -1920 -560 0 0 {name=l134 sig_type=std_logic lab=up1_n3}
N -1860 -530 -1860 -510 {lab=VDD}
C {lab_pin.sym} -1860 -510 0 1 {name=l135 sig_type=std_logic lab=VDD}
N -1860 -560 -1830 -560 {lab=VDD}
C {lab_pin.sym} -1830 -560 0 1 {name=l136 sig_type=std_logic lab=VDD}
T {same width per unit} -1810 -605 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1880 -300 0 0 {name=MND1_3
L=0.15
W=5.5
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
N -1860 -330 -1860 -350 {lab=b1_3}
C {lab_pin.sym} -1860 -350 0 1 {name=l137 sig_type=std_logic lab=b1_3}
N -1900 -300 -1920 -300 {lab=down1_3}
C {lab_pin.sym} -1920 -300 0 0 {name=l138 sig_type=std_logic lab=down1_3}
N -1860 -270 -1860 -250 {lab=VSS}
C {lab_pin.sym} -1860 -250 0 1 {name=l139 sig_type=std_logic lab=VSS}
N -1860 -300 -1830 -300 {lab=VSS}
C {lab_pin.sym} -1830 -300 0 1 {name=l140 sig_type=std_logic lab=VSS}
T {same width per unit} -1810 -345 0 0 0.2 0.2 {}

B 4 1400 -980 2840 -100 {dash=5 fill=false}
T {flying capacitor C2 in four groups and their final buffers} 1410 -975 0 0 0.35 0.35 {layer=4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 -860 0 0 {name=C2_0 model=cap_mim_m3_1 W=30 L=30 MF=3 spiceprefix=X}
N 1500 -890 1500 -910 {lab=v2}
C {lab_pin.sym} 1500 -910 0 1 {name=l141 sig_type=std_logic lab=v2}
N 1500 -830 1500 -810 {lab=b2}
C {lab_pin.sym} 1500 -810 0 1 {name=l142 sig_type=std_logic lab=b2}
T {3 units of 30 x 30 um,
group 0, driven on every stroke} 1520 -870 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1500 -560 0 0 {name=MPU2_0
L=0.15
W=3.5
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
N 1520 -590 1520 -610 {lab=b2}
C {lab_pin.sym} 1520 -610 0 1 {name=l143 sig_type=std_logic lab=b2}
N 1480 -560 1460 -560 {lab=up2_n0}
C {lab_pin.sym} 1460 -560 0 0 {name=l144 sig_type=std_logic lab=up2_n0}
N 1520 -530 1520 -510 {lab=VDD}
C {lab_pin.sym} 1520 -510 0 1 {name=l145 sig_type=std_logic lab=VDD}
N 1520 -560 1550 -560 {lab=VDD}
C {lab_pin.sym} 1550 -560 0 1 {name=l146 sig_type=std_logic lab=VDD}
T {25 um over 22 units,
scaled to the group} 1570 -605 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -300 0 0 {name=MND2_0
L=0.15
W=1.4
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
N 1520 -330 1520 -350 {lab=b2}
C {lab_pin.sym} 1520 -350 0 1 {name=l147 sig_type=std_logic lab=b2}
N 1480 -300 1460 -300 {lab=down2_0}
C {lab_pin.sym} 1460 -300 0 0 {name=l148 sig_type=std_logic lab=down2_0}
N 1520 -270 1520 -250 {lab=VSS}
C {lab_pin.sym} 1520 -250 0 1 {name=l149 sig_type=std_logic lab=VSS}
N 1520 -300 1550 -300 {lab=VSS}
C {lab_pin.sym} 1550 -300 0 1 {name=l150 sig_type=std_logic lab=VSS}
T {10 um over 22 units,
scaled to the group} 1570 -345 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1840 -860 0 0 {name=C2_1 model=cap_mim_m3_1 W=30 L=30 MF=3 spiceprefix=X}
N 1840 -890 1840 -910 {lab=v2}
C {lab_pin.sym} 1840 -910 0 1 {name=l151 sig_type=std_logic lab=v2}
N 1840 -830 1840 -810 {lab=b2_1}
C {lab_pin.sym} 1840 -810 0 1 {name=l152 sig_type=std_logic lab=b2_1}
T {3 units of 30 x 30 um,
group 1, k + 1} 1860 -870 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1840 -560 0 0 {name=MPU2_1
L=0.15
W=3.5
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
N 1860 -590 1860 -610 {lab=b2_1}
C {lab_pin.sym} 1860 -610 0 1 {name=l153 sig_type=std_logic lab=b2_1}
N 1820 -560 1800 -560 {lab=up2_n1}
C {lab_pin.sym} 1800 -560 0 0 {name=l154 sig_type=std_logic lab=up2_n1}
N 1860 -530 1860 -510 {lab=VDD}
C {lab_pin.sym} 1860 -510 0 1 {name=l155 sig_type=std_logic lab=VDD}
N 1860 -560 1890 -560 {lab=VDD}
C {lab_pin.sym} 1890 -560 0 1 {name=l156 sig_type=std_logic lab=VDD}
T {same width per unit} 1910 -605 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1840 -300 0 0 {name=MND2_1
L=0.15
W=1.4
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
N 1860 -330 1860 -350 {lab=b2_1}
C {lab_pin.sym} 1860 -350 0 1 {name=l157 sig_type=std_logic lab=b2_1}
N 1820 -300 1800 -300 {lab=down2_1}
C {lab_pin.sym} 1800 -300 0 0 {name=l158 sig_type=std_logic lab=down2_1}
N 1860 -270 1860 -250 {lab=VSS}
C {lab_pin.sym} 1860 -250 0 1 {name=l159 sig_type=std_logic lab=VSS}
N 1860 -300 1890 -300 {lab=VSS}
C {lab_pin.sym} 1890 -300 0 1 {name=l160 sig_type=std_logic lab=VSS}
T {same width per unit} 1910 -345 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2180 -860 0 0 {name=C2_2 model=cap_mim_m3_1 W=30 L=30 MF=6 spiceprefix=X}
N 2180 -890 2180 -910 {lab=v2}
C {lab_pin.sym} 2180 -910 0 1 {name=l161 sig_type=std_logic lab=v2}
N 2180 -830 2180 -810 {lab=b2_2}
C {lab_pin.sym} 2180 -810 0 1 {name=l162 sig_type=std_logic lab=b2_2}
T {6 units of 30 x 30 um,
group 2, k + 2} 2200 -870 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2180 -560 0 0 {name=MPU2_2
L=0.15
W=7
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
N 2200 -590 2200 -610 {lab=b2_2}
C {lab_pin.sym} 2200 -610 0 1 {name=l163 sig_type=std_logic lab=b2_2}
N 2160 -560 2140 -560 {lab=up2_n2}
C {lab_pin.sym} 2140 -560 0 0 {name=l164 sig_type=std_logic lab=up2_n2}
N 2200 -530 2200 -510 {lab=VDD}
C {lab_pin.sym} 2200 -510 0 1 {name=l165 sig_type=std_logic lab=VDD}
N 2200 -560 2230 -560 {lab=VDD}
C {lab_pin.sym} 2230 -560 0 1 {name=l166 sig_type=std_logic lab=VDD}
T {same width per unit} 2250 -605 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2180 -300 0 0 {name=MND2_2
L=0.15
W=2.8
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
N 2200 -330 2200 -350 {lab=b2_2}
C {lab_pin.sym} 2200 -350 0 1 {name=l167 sig_type=std_logic lab=b2_2}
N 2160 -300 2140 -300 {lab=down2_2}
C {lab_pin.sym} 2140 -300 0 0 {name=l168 sig_type=std_logic lab=down2_2}
N 2200 -270 2200 -250 {lab=VSS}
C {lab_pin.sym} 2200 -250 0 1 {name=l169 sig_type=std_logic lab=VSS}
N 2200 -300 2230 -300 {lab=VSS}
C {lab_pin.sym} 2230 -300 0 1 {name=l170 sig_type=std_logic lab=VSS}
T {same width per unit} 2250 -345 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2520 -860 0 0 {name=C2_3 model=cap_mim_m3_1 W=30 L=30 MF=12 spiceprefix=X}
N 2520 -890 2520 -910 {lab=v2}
C {lab_pin.sym} 2520 -910 0 1 {name=l171 sig_type=std_logic lab=v2}
N 2520 -830 2520 -810 {lab=b2_3}
C {lab_pin.sym} 2520 -810 0 1 {name=l172 sig_type=std_logic lab=b2_3}
T {12 units of 30 x 30 um,
group 3, k + 4} 2540 -870 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2520 -560 0 0 {name=MPU2_3
L=0.15
W=14
nf=4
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
N 2540 -590 2540 -610 {lab=b2_3}
C {lab_pin.sym} 2540 -610 0 1 {name=l173 sig_type=std_logic lab=b2_3}
N 2500 -560 2480 -560 {lab=up2_n3}
C {lab_pin.sym} 2480 -560 0 0 {name=l174 sig_type=std_logic lab=up2_n3}
N 2540 -530 2540 -510 {lab=VDD}
C {lab_pin.sym} 2540 -510 0 1 {name=l175 sig_type=std_logic lab=VDD}
N 2540 -560 2570 -560 {lab=VDD}
C {lab_pin.sym} 2570 -560 0 1 {name=l176 sig_type=std_logic lab=VDD}
T {same width per unit} 2590 -605 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2520 -300 0 0 {name=MND2_3
L=0.15
W=5.5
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
N 2540 -330 2540 -350 {lab=b2_3}
C {lab_pin.sym} 2540 -350 0 1 {name=l177 sig_type=std_logic lab=b2_3}
N 2500 -300 2480 -300 {lab=down2_3}
C {lab_pin.sym} 2480 -300 0 0 {name=l178 sig_type=std_logic lab=down2_3}
N 2540 -270 2540 -250 {lab=VSS}
C {lab_pin.sym} 2540 -250 0 1 {name=l179 sig_type=std_logic lab=VSS}
N 2540 -300 2570 -300 {lab=VSS}
C {lab_pin.sym} 2570 -300 0 1 {name=l180 sig_type=std_logic lab=VSS}
T {same width per unit} 2590 -345 0 0 0.2 0.2 {}

B 4 -3000 760 -1560 1560 {dash=5 fill=false}
T {bypass and refill of v1} -2990 765 0 0 0.35 0.35 {layer=4}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -2900 900 0 0 {name=MB1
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
model=nfet_01v8_lvt
spiceprefix=X
}
N -2880 870 -2880 850 {lab=vout}
C {lab_pin.sym} -2880 850 0 1 {name=l181 sig_type=std_logic lab=vout}
N -2920 900 -2940 900 {lab=nb1}
C {lab_pin.sym} -2940 900 0 0 {name=l182 sig_type=std_logic lab=nb1}
N -2880 930 -2880 950 {lab=v1}
C {lab_pin.sym} -2880 950 0 1 {name=l183 sig_type=std_logic lab=v1}
N -2880 900 -2850 900 {lab=v1}
C {lab_pin.sym} -2850 900 0 1 {name=l184 sig_type=std_logic lab=v1}
T {bypass while k is 4 or less; own deep n-well at vout,
p-well at v1 so the body effect cannot stop it near 2.5 V} -2830 855 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -2560 900 0 0 {name=CN1 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
N -2560 870 -2560 850 {lab=nb1}
C {lab_pin.sym} -2560 850 0 1 {name=l185 sig_type=std_logic lab=nb1}
N -2560 930 -2560 950 {lab=kb1}
C {lab_pin.sym} -2560 950 0 1 {name=l186 sig_type=std_logic lab=kb1}
T {about 0.45 pF, kicks nb1 by 0.88 VDD
with twice the estimated parasitic} -2540 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} -2220 860 0 0 {name=MKP1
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
model=pfet_01v8_hvt
spiceprefix=X
}
N -2200 830 -2200 810 {lab=VDD}
C {lab_pin.sym} -2200 810 0 1 {name=l187 sig_type=std_logic lab=VDD}
N -2240 860 -2260 860 {lab=kick1_n}
C {lab_pin.sym} -2260 860 0 0 {name=l188 sig_type=std_logic lab=kick1_n}
N -2200 890 -2200 910 {lab=kb1}
C {lab_pin.sym} -2200 910 0 1 {name=l189 sig_type=std_logic lab=kb1}
N -2200 860 -2170 860 {lab=VDD}
C {lab_pin.sym} -2170 860 0 1 {name=l190 sig_type=std_logic lab=VDD}
T {kick driver} -2150 815 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -2220 1000 0 0 {name=MKN1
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
N -2200 970 -2200 950 {lab=kb1}
C {lab_pin.sym} -2200 950 0 1 {name=l191 sig_type=std_logic lab=kb1}
N -2240 1000 -2260 1000 {lab=kick1_n}
C {lab_pin.sym} -2260 1000 0 0 {name=l192 sig_type=std_logic lab=kick1_n}
N -2200 1030 -2200 1050 {lab=VSS}
C {lab_pin.sym} -2200 1050 0 1 {name=l193 sig_type=std_logic lab=VSS}
N -2200 1000 -2170 1000 {lab=VSS}
C {lab_pin.sym} -2170 1000 0 1 {name=l194 sig_type=std_logic lab=VSS}
T {kick driver; 2 um so that kb1 stays near VSS
while MQ1 pulls nb1 back to VDD through CN1} -2150 955 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1880 900 0 0 {name=MQ1
L=0.15
W=0.42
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
N -1860 870 -1860 850 {lab=nb1}
C {lab_pin.sym} -1860 850 0 1 {name=l195 sig_type=std_logic lab=nb1}
N -1900 900 -1920 900 {lab=nb2}
C {lab_pin.sym} -1920 900 0 0 {name=l196 sig_type=std_logic lab=nb2}
N -1860 930 -1860 950 {lab=VDD}
C {lab_pin.sym} -1860 950 0 1 {name=l197 sig_type=std_logic lab=VDD}
N -1860 900 -1830 900 {lab=VDD}
C {lab_pin.sym} -1830 900 0 1 {name=l198 sig_type=std_logic lab=VDD}
T {deep n-well, restores nb1 to VDD,
cross-coupled like MN3 and MN4} -1810 855 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -2900 1300 0 0 {name=MR1
L=0.15
W=4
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
N -2880 1270 -2880 1250 {lab=v1}
C {lab_pin.sym} -2880 1250 0 1 {name=l199 sig_type=std_logic lab=v1}
N -2920 1300 -2940 1300 {lab=nr1}
C {lab_pin.sym} -2940 1300 0 0 {name=l200 sig_type=std_logic lab=nr1}
N -2880 1330 -2880 1350 {lab=VDD}
C {lab_pin.sym} -2880 1350 0 1 {name=l201 sig_type=std_logic lab=VDD}
N -2880 1300 -2850 1300 {lab=VDD}
C {lab_pin.sym} -2850 1300 0 1 {name=l202 sig_type=std_logic lab=VDD}
T {deep n-well refill, 13 ns on C1 at ss} -2830 1255 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -2560 1300 0 0 {name=CR1 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
N -2560 1270 -2560 1250 {lab=nr1}
C {lab_pin.sym} -2560 1250 0 1 {name=l203 sig_type=std_logic lab=nr1}
N -2560 1330 -2560 1350 {lab=kr1}
C {lab_pin.sym} -2560 1350 0 1 {name=l204 sig_type=std_logic lab=kr1}
T {about 21 fF, kicks nr1 by about 0.75 VDD against
the 6 fF of MR1 and MS1; at 3.5 um MR1 saw 2.0 V gate to drain} -2540 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} -2220 1260 0 0 {name=MRKP1
L=0.15
W=0.5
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
N -2200 1230 -2200 1210 {lab=VDD}
C {lab_pin.sym} -2200 1210 0 1 {name=l205 sig_type=std_logic lab=VDD}
N -2240 1260 -2260 1260 {lab=refill1_n}
C {lab_pin.sym} -2260 1260 0 0 {name=l206 sig_type=std_logic lab=refill1_n}
N -2200 1290 -2200 1310 {lab=kr1}
C {lab_pin.sym} -2200 1310 0 1 {name=l207 sig_type=std_logic lab=kr1}
N -2200 1260 -2170 1260 {lab=VDD}
C {lab_pin.sym} -2170 1260 0 1 {name=l208 sig_type=std_logic lab=VDD}
T {refill kick driver} -2150 1215 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -2220 1400 0 0 {name=MRKN1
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
N -2200 1370 -2200 1350 {lab=kr1}
C {lab_pin.sym} -2200 1350 0 1 {name=l209 sig_type=std_logic lab=kr1}
N -2240 1400 -2260 1400 {lab=refill1_n}
C {lab_pin.sym} -2260 1400 0 0 {name=l210 sig_type=std_logic lab=refill1_n}
N -2200 1430 -2200 1450 {lab=VSS}
C {lab_pin.sym} -2200 1450 0 1 {name=l211 sig_type=std_logic lab=VSS}
N -2200 1400 -2170 1400 {lab=VSS}
C {lab_pin.sym} -2170 1400 0 1 {name=l212 sig_type=std_logic lab=VSS}
T {refill kick driver; 2 um so that kr1 stays near VSS
while MS1 pulls nr1 back to VDD through CR1} -2150 1355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1880 1300 0 0 {name=MS1
L=0.15
W=0.42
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
N -1860 1270 -1860 1250 {lab=nr1}
C {lab_pin.sym} -1860 1250 0 1 {name=l213 sig_type=std_logic lab=nr1}
N -1900 1300 -1920 1300 {lab=v1}
C {lab_pin.sym} -1920 1300 0 0 {name=l214 sig_type=std_logic lab=v1}
N -1860 1330 -1860 1350 {lab=VDD}
C {lab_pin.sym} -1860 1350 0 1 {name=l215 sig_type=std_logic lab=VDD}
N -1860 1300 -1830 1300 {lab=VDD}
C {lab_pin.sym} -1830 1300 0 1 {name=l216 sig_type=std_logic lab=VDD}
T {deep n-well, restores nr1 while the plate is high.
A cross-coupled pair would empty both kicked nodes,
since both plates are down in every nonoverlap interval} -1810 1255 0 0 0.2 0.2 {}

B 4 1400 760 2840 1560 {dash=5 fill=false}
T {bypass and refill of v2} 1410 765 0 0 0.35 0.35 {layer=4}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 900 0 0 {name=MB2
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
model=nfet_01v8_lvt
spiceprefix=X
}
N 1520 870 1520 850 {lab=vout}
C {lab_pin.sym} 1520 850 0 1 {name=l217 sig_type=std_logic lab=vout}
N 1480 900 1460 900 {lab=nb2}
C {lab_pin.sym} 1460 900 0 0 {name=l218 sig_type=std_logic lab=nb2}
N 1520 930 1520 950 {lab=v2}
C {lab_pin.sym} 1520 950 0 1 {name=l219 sig_type=std_logic lab=v2}
N 1520 900 1550 900 {lab=v2}
C {lab_pin.sym} 1550 900 0 1 {name=l220 sig_type=std_logic lab=v2}
T {bypass while k is 4 or less; own deep n-well at vout,
p-well at v2 so the body effect cannot stop it near 2.5 V} 1570 855 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1840 900 0 0 {name=CN2 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
N 1840 870 1840 850 {lab=nb2}
C {lab_pin.sym} 1840 850 0 1 {name=l221 sig_type=std_logic lab=nb2}
N 1840 930 1840 950 {lab=kb2}
C {lab_pin.sym} 1840 950 0 1 {name=l222 sig_type=std_logic lab=kb2}
T {about 0.45 pF, kicks nb2 by 0.88 VDD
with twice the estimated parasitic} 1860 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2180 860 0 0 {name=MKP2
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
model=pfet_01v8_hvt
spiceprefix=X
}
N 2200 830 2200 810 {lab=VDD}
C {lab_pin.sym} 2200 810 0 1 {name=l223 sig_type=std_logic lab=VDD}
N 2160 860 2140 860 {lab=kick2_n}
C {lab_pin.sym} 2140 860 0 0 {name=l224 sig_type=std_logic lab=kick2_n}
N 2200 890 2200 910 {lab=kb2}
C {lab_pin.sym} 2200 910 0 1 {name=l225 sig_type=std_logic lab=kb2}
N 2200 860 2230 860 {lab=VDD}
C {lab_pin.sym} 2230 860 0 1 {name=l226 sig_type=std_logic lab=VDD}
T {kick driver} 2250 815 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2180 1000 0 0 {name=MKN2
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
N 2200 970 2200 950 {lab=kb2}
C {lab_pin.sym} 2200 950 0 1 {name=l227 sig_type=std_logic lab=kb2}
N 2160 1000 2140 1000 {lab=kick2_n}
C {lab_pin.sym} 2140 1000 0 0 {name=l228 sig_type=std_logic lab=kick2_n}
N 2200 1030 2200 1050 {lab=VSS}
C {lab_pin.sym} 2200 1050 0 1 {name=l229 sig_type=std_logic lab=VSS}
N 2200 1000 2230 1000 {lab=VSS}
C {lab_pin.sym} 2230 1000 0 1 {name=l230 sig_type=std_logic lab=VSS}
T {kick driver; 2 um so that kb2 stays near VSS
while MQ2 pulls nb2 back to VDD through CN2} 2250 955 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2520 900 0 0 {name=MQ2
L=0.15
W=0.42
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
N 2540 870 2540 850 {lab=nb2}
C {lab_pin.sym} 2540 850 0 1 {name=l231 sig_type=std_logic lab=nb2}
N 2500 900 2480 900 {lab=nb1}
C {lab_pin.sym} 2480 900 0 0 {name=l232 sig_type=std_logic lab=nb1}
N 2540 930 2540 950 {lab=VDD}
C {lab_pin.sym} 2540 950 0 1 {name=l233 sig_type=std_logic lab=VDD}
N 2540 900 2570 900 {lab=VDD}
C {lab_pin.sym} 2570 900 0 1 {name=l234 sig_type=std_logic lab=VDD}
T {deep n-well, restores nb2 to VDD,
cross-coupled like MN3 and MN4} 2590 855 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1300 0 0 {name=MR2
L=0.15
W=4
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
N 1520 1270 1520 1250 {lab=v2}
C {lab_pin.sym} 1520 1250 0 1 {name=l235 sig_type=std_logic lab=v2}
N 1480 1300 1460 1300 {lab=nr2}
C {lab_pin.sym} 1460 1300 0 0 {name=l236 sig_type=std_logic lab=nr2}
N 1520 1330 1520 1350 {lab=VDD}
C {lab_pin.sym} 1520 1350 0 1 {name=l237 sig_type=std_logic lab=VDD}
N 1520 1300 1550 1300 {lab=VDD}
C {lab_pin.sym} 1550 1300 0 1 {name=l238 sig_type=std_logic lab=VDD}
T {deep n-well refill, 13 ns on C2 at ss} 1570 1255 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1840 1300 0 0 {name=CR2 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
N 1840 1270 1840 1250 {lab=nr2}
C {lab_pin.sym} 1840 1250 0 1 {name=l239 sig_type=std_logic lab=nr2}
N 1840 1330 1840 1350 {lab=kr2}
C {lab_pin.sym} 1840 1350 0 1 {name=l240 sig_type=std_logic lab=kr2}
T {about 21 fF, kicks nr2 by about 0.75 VDD against
the 6 fF of MR2 and MS2; at 3.5 um MR2 saw 2.0 V gate to drain} 1860 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2180 1260 0 0 {name=MRKP2
L=0.15
W=0.5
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
N 2200 1230 2200 1210 {lab=VDD}
C {lab_pin.sym} 2200 1210 0 1 {name=l241 sig_type=std_logic lab=VDD}
N 2160 1260 2140 1260 {lab=refill2_n}
C {lab_pin.sym} 2140 1260 0 0 {name=l242 sig_type=std_logic lab=refill2_n}
N 2200 1290 2200 1310 {lab=kr2}
C {lab_pin.sym} 2200 1310 0 1 {name=l243 sig_type=std_logic lab=kr2}
N 2200 1260 2230 1260 {lab=VDD}
C {lab_pin.sym} 2230 1260 0 1 {name=l244 sig_type=std_logic lab=VDD}
T {refill kick driver} 2250 1215 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2180 1400 0 0 {name=MRKN2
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
N 2200 1370 2200 1350 {lab=kr2}
C {lab_pin.sym} 2200 1350 0 1 {name=l245 sig_type=std_logic lab=kr2}
N 2160 1400 2140 1400 {lab=refill2_n}
C {lab_pin.sym} 2140 1400 0 0 {name=l246 sig_type=std_logic lab=refill2_n}
N 2200 1430 2200 1450 {lab=VSS}
C {lab_pin.sym} 2200 1450 0 1 {name=l247 sig_type=std_logic lab=VSS}
N 2200 1400 2230 1400 {lab=VSS}
C {lab_pin.sym} 2230 1400 0 1 {name=l248 sig_type=std_logic lab=VSS}
T {refill kick driver; 2 um so that kr2 stays near VSS
while MS2 pulls nr2 back to VDD through CR2} 2250 1355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2520 1300 0 0 {name=MS2
L=0.15
W=0.42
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
N 2540 1270 2540 1250 {lab=nr2}
C {lab_pin.sym} 2540 1250 0 1 {name=l249 sig_type=std_logic lab=nr2}
N 2500 1300 2480 1300 {lab=v2}
C {lab_pin.sym} 2480 1300 0 0 {name=l250 sig_type=std_logic lab=v2}
N 2540 1330 2540 1350 {lab=VDD}
C {lab_pin.sym} 2540 1350 0 1 {name=l251 sig_type=std_logic lab=VDD}
N 2540 1300 2570 1300 {lab=VDD}
C {lab_pin.sym} 2570 1300 0 1 {name=l252 sig_type=std_logic lab=VDD}
T {deep n-well, restores nr2 while the plate is high.
A cross-coupled pair would empty both kicked nodes,
since both plates are down in every nonoverlap interval} 2590 1255 0 0 0.2 0.2 {}

B 4 -3000 -60 -1560 260 {dash=5 fill=false}
T {hold-down of the disabled groups of C1} -2990 -55 0 0 0.35 0.35 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} -2560 100 0 0 {name=MHD1_1
L=0.15
W=72
nf=12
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
N -2540 70 -2540 50 {lab=b1_1}
C {lab_pin.sym} -2540 50 0 1 {name=l401 sig_type=std_logic lab=b1_1}
N -2580 100 -2600 100 {lab=hold1_1}
C {lab_pin.sym} -2600 100 0 0 {name=l402 sig_type=std_logic lab=hold1_1}
N -2540 130 -2540 150 {lab=VSS}
C {lab_pin.sym} -2540 150 0 1 {name=l403 sig_type=std_logic lab=VSS}
N -2540 100 -2510 100 {lab=VSS}
C {lab_pin.sym} -2510 100 0 1 {name=l404 sig_type=std_logic lab=VSS}
T {holds b1_1 within about 0.07 V of VSS against the
9.7 um of pull-down that drive 21 units at k = 7} -2490 55 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -2220 100 0 0 {name=MHD1_2
L=0.15
W=60
nf=10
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
N -2200 70 -2200 50 {lab=b1_2}
C {lab_pin.sym} -2200 50 0 1 {name=l405 sig_type=std_logic lab=b1_2}
N -2240 100 -2260 100 {lab=hold1_2}
C {lab_pin.sym} -2260 100 0 0 {name=l406 sig_type=std_logic lab=hold1_2}
N -2200 130 -2200 150 {lab=VSS}
C {lab_pin.sym} -2200 150 0 1 {name=l407 sig_type=std_logic lab=VSS}
N -2200 100 -2170 100 {lab=VSS}
C {lab_pin.sym} -2170 100 0 1 {name=l408 sig_type=std_logic lab=VSS}
T {holds b1_2 against the 8.3 um of pull-down of 18 units} -2150 55 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1880 100 0 0 {name=MHD1_3
L=0.15
W=38
nf=6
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
N -1860 70 -1860 50 {lab=b1_3}
C {lab_pin.sym} -1860 50 0 1 {name=l409 sig_type=std_logic lab=b1_3}
N -1900 100 -1920 100 {lab=hold1_3}
C {lab_pin.sym} -1920 100 0 0 {name=l410 sig_type=std_logic lab=hold1_3}
N -1860 130 -1860 150 {lab=VSS}
C {lab_pin.sym} -1860 150 0 1 {name=l411 sig_type=std_logic lab=VSS}
N -1860 100 -1830 100 {lab=VSS}
C {lab_pin.sym} -1830 100 0 1 {name=l412 sig_type=std_logic lab=VSS}
T {holds b1_3 against the 5.6 um of pull-down of 12 units} -1810 55 0 0 0.2 0.2 {}
B 4 1400 -60 2840 260 {dash=5 fill=false}
T {hold-down of the disabled groups of C2} 1410 -55 0 0 0.35 0.35 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 1840 100 0 0 {name=MHD2_1
L=0.15
W=72
nf=12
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
N 1860 70 1860 50 {lab=b2_1}
C {lab_pin.sym} 1860 50 0 1 {name=l413 sig_type=std_logic lab=b2_1}
N 1820 100 1800 100 {lab=hold2_1}
C {lab_pin.sym} 1800 100 0 0 {name=l414 sig_type=std_logic lab=hold2_1}
N 1860 130 1860 150 {lab=VSS}
C {lab_pin.sym} 1860 150 0 1 {name=l415 sig_type=std_logic lab=VSS}
N 1860 100 1890 100 {lab=VSS}
C {lab_pin.sym} 1890 100 0 1 {name=l416 sig_type=std_logic lab=VSS}
T {holds b2_1 within about 0.07 V of VSS against the
9.7 um of pull-down that drive 21 units at k = 7} 1910 55 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2180 100 0 0 {name=MHD2_2
L=0.15
W=60
nf=10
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
N 2200 70 2200 50 {lab=b2_2}
C {lab_pin.sym} 2200 50 0 1 {name=l417 sig_type=std_logic lab=b2_2}
N 2160 100 2140 100 {lab=hold2_2}
C {lab_pin.sym} 2140 100 0 0 {name=l418 sig_type=std_logic lab=hold2_2}
N 2200 130 2200 150 {lab=VSS}
C {lab_pin.sym} 2200 150 0 1 {name=l419 sig_type=std_logic lab=VSS}
N 2200 100 2230 100 {lab=VSS}
C {lab_pin.sym} 2230 100 0 1 {name=l420 sig_type=std_logic lab=VSS}
T {holds b2_2 against the 8.3 um of pull-down of 18 units} 2250 55 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2520 100 0 0 {name=MHD2_3
L=0.15
W=38
nf=6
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
N 2540 70 2540 50 {lab=b2_3}
C {lab_pin.sym} 2540 50 0 1 {name=l421 sig_type=std_logic lab=b2_3}
N 2500 100 2480 100 {lab=hold2_3}
C {lab_pin.sym} 2480 100 0 0 {name=l422 sig_type=std_logic lab=hold2_3}
N 2540 130 2540 150 {lab=VSS}
C {lab_pin.sym} 2540 150 0 1 {name=l423 sig_type=std_logic lab=VSS}
N 2540 100 2570 100 {lab=VSS}
C {lab_pin.sym} 2570 100 0 1 {name=l424 sig_type=std_logic lab=VSS}
T {holds b2_3 against the 5.6 um of pull-down of 12 units} 2590 55 0 0 0.2 0.2 {}
