v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {deep n-well of every nfet_01v8 here is tied to vout; its p-well is the body pin shown} -400 -700 0 0 0.3 0.3 {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -560 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -520 0 0 {name=p3 lab=vout}
C {ipin.sym} -400 -480 0 0 {name=p4 lab=gp1}
C {ipin.sym} -400 -440 0 0 {name=p5 lab=hold}
C {ipin.sym} -400 -400 0 0 {name=p6 lab=release}
C {ipin.sym} -400 -360 0 0 {name=p7 lab=discharge}
C {ipin.sym} -400 -320 0 0 {name=p8 lab=gp2}

T {hold latch, set by hold, cleared by release, powers up set} -20 -920 0 0 0.3 0.3 {}
T {reset_n never reaches it, so a reset in OFF or a power-up with the clock stopped leaves gh pulled low} -20 -890 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -800 0 0 {name=MLP1 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -830 0 1 {name=l81 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -770 0 1 {name=l82 sig_type=std_logic lab=latched}
C {lab_pin.sym} -20 -800 0 0 {name=l83 sig_type=std_logic lab=latched_n}
C {lab_pin.sym} 20 -800 0 1 {name=l84 sig_type=std_logic lab=VDD}
T {standard Vt and short, so latched wins the power-up race over MLP2; it is on whenever the macro is off} 40 -760 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -800 0 0 {name=MLN1 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -830 0 1 {name=l85 sig_type=std_logic lab=latched}
C {lab_pin.sym} 280 -800 0 0 {name=l86 sig_type=std_logic lab=latched_n}
C {lab_pin.sym} 320 -770 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 -800 0 1 {name=l88 sig_type=std_logic lab=VSS}
T {weak and long, loses the power-up race and leaks little in OFF} 340 -760 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 600 -800 0 0 {name=MLP2 W=0.42 L=1 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 620 -830 0 1 {name=l89 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 -770 0 1 {name=l90 sig_type=std_logic lab=latched_n}
C {lab_pin.sym} 580 -800 0 0 {name=l91 sig_type=std_logic lab=latched}
C {lab_pin.sym} 620 -800 0 1 {name=l92 sig_type=std_logic lab=VDD}
T {weak, long hvt; off in OFF and at power-up} 640 -760 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -800 0 0 {name=MLN2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -830 0 1 {name=l93 sig_type=std_logic lab=latched_n}
C {lab_pin.sym} 880 -800 0 0 {name=l94 sig_type=std_logic lab=latched}
C {lab_pin.sym} 920 -770 0 1 {name=l95 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 -800 0 1 {name=l96 sig_type=std_logic lab=VSS}
T {wide, holds latched_n low from the first few hundred mV of VDD} 940 -760 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -800 0 0 {name=MSET W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -830 0 1 {name=l97 sig_type=std_logic lab=latched_n}
C {lab_pin.sym} 1180 -800 0 0 {name=l98 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1220 -770 0 1 {name=l99 sig_type=std_logic lab=release}
C {lab_pin.sym} 1220 -800 0 1 {name=l100 sig_type=std_logic lab=VSS}
T {minimum, only has to beat MLP2. Its source is release, so release wins if both are ever high without a series device whose floating node coupling drove below ground} 1240 -760 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -800 0 0 {name=MCLR W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -830 0 1 {name=l105 sig_type=std_logic lab=latched}
C {lab_pin.sym} 1480 -800 0 0 {name=l106 sig_type=std_logic lab=release}
C {lab_pin.sym} 1520 -770 0 1 {name=l107 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 -800 0 1 {name=l108 sig_type=std_logic lab=VSS}
T {clears the latch against MLP1 at ss, 1.71 V; L 0.5 for leakage while off} 1540 -760 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 -800 0 0 {name=CLH W=5 L=5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1800 -830 0 1 {name=l109 sig_type=std_logic lab=latched}
C {lab_pin.sym} 1800 -770 0 1 {name=l110 sig_type=std_logic lab=VDD}
T {about 60 fF, lifts latched with a fast VDD ramp} 1820 -760 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 -800 0 0 {name=CLL W=5 L=5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2100 -830 0 1 {name=l111 sig_type=std_logic lab=latched_n}
C {lab_pin.sym} 2100 -770 0 1 {name=l112 sig_type=std_logic lab=VSS}
T {keeps latched_n low with a fast VDD ramp} 2120 -760 0 0 0.15 0.15 {}

T {hold}  -20 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -400 0 0 {name=MH W=2 L=0.5 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -370 0 1 {name=l2 sig_type=std_logic lab=vout}
C {lab_pin.sym} -20 -400 0 0 {name=l3 sig_type=std_logic lab=gh}
C {lab_pin.sym} 20 -400 0 1 {name=l4 sig_type=std_logic lab=vout}
T {holds vout at VDD with a few kOhm; hvt so that it cannot conduct back before MR refreshes gh} 40 -360 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 300 -400 0 0 {name=MR W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 320 -430 0 1 {name=l5 sig_type=std_logic lab=vout}
C {lab_pin.sym} 320 -370 0 1 {name=l6 sig_type=std_logic lab=gh}
C {lab_pin.sym} 280 -400 0 0 {name=l7 sig_type=std_logic lab=gp1}
C {lab_pin.sym} 320 -400 0 1 {name=l8 sig_type=std_logic lab=vout}
T {charges only the gate of MH each period; hvt for leakage in OFF, W 0.5 because the ss model of 0.42 um hvt leaks at zero Vgs} 340 -360 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -400 0 0 {name=MC W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -430 0 1 {name=l9 sig_type=std_logic lab=gh}
C {lab_pin.sym} 580 -400 0 0 {name=l10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 -370 0 1 {name=l11 sig_type=std_logic lab=hold_n}
C {lab_pin.sym} 620 -400 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {cascode, small; only gh to move. p-well at VSS, because with it at hold_n the drain junction was 0.6 to 0.7 V forward while hold_n rose ahead of gh in RELEASE} 640 -360 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 900 -450 0 0 {name=MPH W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 920 -480 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 -420 0 1 {name=l14 sig_type=std_logic lab=hold_n}
C {lab_pin.sym} 880 -450 0 0 {name=l15 sig_type=std_logic lab=latched}
C {lab_pin.sym} 920 -450 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {hvt because it is off in OFF, W 0.5 as for MR; driven by the latch, not by hold} 940 -460 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -350 0 0 {name=MNH W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -380 0 1 {name=l17 sig_type=std_logic lab=hold_n}
C {lab_pin.sym} 880 -350 0 0 {name=l18 sig_type=std_logic lab=latched}
C {lab_pin.sym} 920 -320 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 -350 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {L 1 with CHN, so gh follows hold_n down through MC when gh starts above VDD. At L 2 its channel charge kicked hold_n and gh 0.1 V below ground as release cleared the latch} 940 -340 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -350 0 0 {name=CHN W=5 L=5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1200 -380 0 1 {name=l123 sig_type=std_logic lab=hold_n}
C {lab_pin.sym} 1200 -320 0 1 {name=l124 sig_type=std_logic lab=VSS}
T {about 60 fF, as CRN} 1220 -310 0 0 0.15 0.15 {}

T {gate of MS, level shifted} -20 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 0 0 0 {name=MS W=0.5 L=0.5 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 30 0 1 {name=l22 sig_type=std_logic lab=gh}
C {lab_pin.sym} -20 0 0 0 {name=l23 sig_type=std_logic lab=gs}
C {lab_pin.sym} 20 0 0 1 {name=l24 sig_type=std_logic lab=vout}
T {sets gh to VDD in RELEASE; slow, to avoid kicking gh past VDD. W is 0.5 because the ss model of the 0.42/0.5 hvt size leaks about 0.1 to 1 uA at zero Vgs} 40 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 300 0 0 0 {name=MSU W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l25 sig_type=std_logic lab=vout}
C {lab_pin.sym} 320 30 0 1 {name=l26 sig_type=std_logic lab=gs}
C {lab_pin.sym} 280 0 0 0 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 0 0 1 {name=l28 sig_type=std_logic lab=vout}
T {gs follows vout once vout passes VDD plus a threshold; W 0.5 as for MR} 340 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 600 0 0 0 {name=MSB W=0.5 L=0.5 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 30 0 1 {name=l30 sig_type=std_logic lab=gs}
C {lab_pin.sym} 580 0 0 0 {name=l31 sig_type=std_logic lab=gh}
C {lab_pin.sym} 620 0 0 1 {name=l32 sig_type=std_logic lab=vout}
T {weak keeper of gs at VDD in OFF, loses to MRC in RELEASE; W 0.5 as for MS} 640 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MRC W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l33 sig_type=std_logic lab=gs}
C {lab_pin.sym} 880 0 0 0 {name=l34 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 30 0 1 {name=l35 sig_type=std_logic lab=release_n}
C {lab_pin.sym} 920 0 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {cascode, holds gs at VDD minus a threshold at most. p-well at VSS, because gs rests a threshold below release_n after RELEASE and the drain junction was 0.55 V forward} 940 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1200 -50 0 0 {name=MPR W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1220 -80 0 1 {name=l37 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 -20 0 1 {name=l38 sig_type=std_logic lab=release_n}
C {lab_pin.sym} 1180 -50 0 0 {name=l39 sig_type=std_logic lab=release}
C {lab_pin.sym} 1220 -50 0 1 {name=l40 sig_type=std_logic lab=VDD}
T {W 0.5 as for MR} 1240 -60 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 50 0 0 {name=MNR W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 20 0 1 {name=l41 sig_type=std_logic lab=release_n}
C {lab_pin.sym} 1180 50 0 0 {name=l42 sig_type=std_logic lab=release}
C {lab_pin.sym} 1220 80 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 50 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {L 1 with CRN, so gs falls over some ns and does not push gh above VDD. At L 2 its own gate charge kicked release_n 0.35 V below ground as release fell} 1240 60 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 0 0 0 {name=CRN W=5 L=5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1500 -30 0 1 {name=l113 sig_type=std_logic lab=release_n}
C {lab_pin.sym} 1500 30 0 1 {name=l114 sig_type=std_logic lab=VSS}
T {about 60 fF; slows release_n and absorbs the gate kick of MNR} 1520 40 0 0 0.15 0.15 {}

T {discharge} -20 280 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 350 0 0 {name=MPD1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 320 0 1 {name=l45 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 380 0 1 {name=l46 sig_type=std_logic lab=discharge_n}
C {lab_pin.sym} -20 350 0 0 {name=l47 sig_type=std_logic lab=discharge}
C {lab_pin.sym} 20 350 0 1 {name=l48 sig_type=std_logic lab=VDD}
T {holds discharge_n at VDD against the kick edge coupled back through MND2} 40 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 450 0 0 {name=MND1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 420 0 1 {name=l49 sig_type=std_logic lab=discharge_n}
C {lab_pin.sym} -20 450 0 0 {name=l50 sig_type=std_logic lab=discharge}
C {lab_pin.sym} 20 480 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 450 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {minimum} 40 460 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 300 350 0 0 {name=MPD2 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 320 320 0 1 {name=l53 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 380 0 1 {name=l54 sig_type=std_logic lab=kick}
C {lab_pin.sym} 280 350 0 0 {name=l55 sig_type=std_logic lab=discharge_n}
C {lab_pin.sym} 320 350 0 1 {name=l56 sig_type=std_logic lab=VDD}
T {lifts the bottom plate of CD in a few ns} 340 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 450 0 0 {name=MND2 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 420 0 1 {name=l57 sig_type=std_logic lab=kick}
C {lab_pin.sym} 280 450 0 0 {name=l58 sig_type=std_logic lab=discharge_n}
C {lab_pin.sym} 320 480 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 450 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {slow fall, so gd returns to VDD without undershoot on kick} 340 460 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 400 0 0 {name=CD W=16 L=16 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 600 370 0 1 {name=l61 sig_type=std_logic lab=gd}
C {lab_pin.sym} 600 430 0 1 {name=l62 sig_type=std_logic lab=kick}
T {0.52 pF, bootstraps gd by about 0.9 VDD} 620 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 750 400 0 0 {name=CDL W=5 L=5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 750 370 0 1 {name=l63 sig_type=std_logic lab=gd}
C {lab_pin.sym} 750 430 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {divider with CD, keeps gd below VDD plus 1.98 V} 770 480 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 400 0 0 {name=MG1 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 370 0 1 {name=l65 sig_type=std_logic lab=gd}
C {lab_pin.sym} 880 400 0 0 {name=l66 sig_type=std_logic lab=gdb}
C {lab_pin.sym} 920 430 0 1 {name=l67 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 400 0 1 {name=l68 sig_type=std_logic lab=VDD}
T {restores gd to VDD; long, so it bleeds little of the boost before MG2 turns it off} 940 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 400 0 0 {name=MG2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 370 0 1 {name=l69 sig_type=std_logic lab=gdb}
C {lab_pin.sym} 1180 400 0 0 {name=l70 sig_type=std_logic lab=gd}
C {lab_pin.sym} 1220 430 0 1 {name=l71 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 400 0 1 {name=l72 sig_type=std_logic lab=VDD}
T {pulls gdb to VDD against MGR in DISCHARGE} 1240 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1500 400 0 0 {name=MGR W=0.42 L=1 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1520 370 0 1 {name=l73 sig_type=std_logic lab=vout}
C {lab_pin.sym} 1520 430 0 1 {name=l74 sig_type=std_logic lab=gdb}
C {lab_pin.sym} 1480 400 0 0 {name=l75 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 400 0 1 {name=l76 sig_type=std_logic lab=vout}
T {weak, holds gdb at vout while running} 1540 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 400 0 0 {name=MD W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 370 0 1 {name=l77 sig_type=std_logic lab=vout}
C {lab_pin.sym} 1780 400 0 0 {name=l78 sig_type=std_logic lab=gd}
C {lab_pin.sym} 1820 430 0 1 {name=l79 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 400 0 1 {name=l80 sig_type=std_logic lab=VDD}
T {140 pF from 2VDD to VDD plus 50 mV in about 1.1 us at ss, 1.71 V, -20 C, a quarter of the eight-cycle DISCHARGE. At 0.42 um it needed 3.4 us} 1840 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 400 0 0 {name=MDP1 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 370 0 1 {name=l115 sig_type=std_logic lab=gp1}
C {lab_pin.sym} 2080 400 0 0 {name=l116 sig_type=std_logic lab=gd}
C {lab_pin.sym} 2120 430 0 1 {name=l117 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2120 400 0 1 {name=l118 sig_type=std_logic lab=VDD}
T {brings gp1 to VDD in DISCHARGE. The core's inverter leaves it floating a threshold above vout once vout is near VDD, and the SETTLE pulse of CKA is held back by the predriver with the plates low. Long, so it hardly loads gp1 while vout is still high} 2140 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 400 0 0 {name=MDP2 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 370 0 1 {name=l119 sig_type=std_logic lab=gp2}
C {lab_pin.sym} 2380 400 0 0 {name=l120 sig_type=std_logic lab=gd}
C {lab_pin.sym} 2420 430 0 1 {name=l121 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2420 400 0 1 {name=l122 sig_type=std_logic lab=VDD}
T {as MDP1, for gp2} 2440 440 0 0 0.15 0.15 {}
