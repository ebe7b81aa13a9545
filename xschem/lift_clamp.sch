v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {deep n-well of every nfet_01v8 here is tied to vout; its p-well is the body pin shown} -1160 -1120 0 0 0.3 0.3 {}
C {iopin.sym} -1500 -960 0 0 {name=p1 lab=VDD}
C {iopin.sym} -1500 -920 0 0 {name=p2 lab=VSS}
C {iopin.sym} -1500 -880 0 0 {name=p3 lab=vout}
C {ipin.sym} -1500 -840 0 0 {name=p4 lab=gp1}
C {ipin.sym} -1500 -800 0 0 {name=p5 lab=hold}
C {ipin.sym} -1500 -760 0 0 {name=p6 lab=release}
C {ipin.sym} -1500 -720 0 0 {name=p7 lab=discharge}
C {ipin.sym} -1500 -680 0 0 {name=p8 lab=gp2}

B 4 -1180 -1040 -260 -540 {dash=5 fill=false}
T {hold latch: powers up set, set by hold, cleared by release} -1170 -1035 0 0 0.35 0.35 {layer=4}
T {reset_n never reaches it, so a reset in OFF or a power-up with the clock stopped leaves gh pulled low.
MLP1: standard Vt and short, so latched wins the power-up race over MLP2; it is on whenever the macro is off.
MLN1: weak and long, loses the power-up race and leaks little in OFF.
MLP2: weak, long hvt; off in OFF and at power-up.
MLN2: wide, holds latched_n low from the first few hundred mV of VDD.
MSET: minimum, only has to beat MLP2. Its source is release, so release wins if both are ever high
without a series device whose floating node coupling drove below ground.
MCLR: clears the latch against MLP1 at ss, 1.71 V; L 0.5 for leakage while off.
CLH: about 60 fF, lifts latched with a fast VDD ramp.
CLL: keeps latched_n low with a fast VDD ramp.} -220 -1030 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} -1000 -880 0 0 {name=MLP1 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -980 -910 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -980 -880 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -1000 -760 0 0 {name=MLN1 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -980 -730 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -980 -760 0 1 {name=l4 sig_type=std_logic lab=VSS}
N -980 -850 -980 -820 {lab=latched}
N -980 -820 -980 -790 {lab=latched}
N -1020 -880 -1060 -880 {lab=latched_n}
N -1060 -880 -1060 -820 {lab=latched_n}
N -1060 -820 -1060 -760 {lab=latched_n}
N -1060 -760 -1020 -760 {lab=latched_n}

C {sky130_fd_pr/pfet_01v8_hvt.sym} -700 -880 0 1 {name=MLP2 W=0.42 L=1 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} -720 -910 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -720 -880 0 0 {name=l6 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -700 -760 0 1 {name=MLN2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -720 -730 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -720 -760 0 0 {name=l8 sig_type=std_logic lab=VSS}
N -720 -850 -720 -820 {lab=latched_n}
N -720 -820 -720 -790 {lab=latched_n}
N -680 -880 -640 -880 {lab=latched}
N -640 -880 -640 -820 {lab=latched}
N -640 -820 -640 -760 {lab=latched}
N -640 -760 -680 -760 {lab=latched}

N -980 -820 -900 -820 {lab=latched}
N -900 -820 -900 -960 {lab=latched}
N -900 -960 -600 -960 {lab=latched}
N -600 -960 -600 -820 {lab=latched}
N -600 -820 -640 -820 {lab=latched}
N -720 -820 -800 -820 {lab=latched_n}
N -800 -820 -800 -680 {lab=latched_n}
N -800 -680 -1100 -680 {lab=latched_n}
N -1100 -680 -1100 -820 {lab=latched_n}
N -1100 -820 -1060 -820 {lab=latched_n}

N -800 -680 -720 -680 {lab=latched_n}
N -720 -680 -720 -650 {lab=latched_n}
N -720 -680 -620 -680 {lab=latched_n}
N -620 -680 -620 -650 {lab=latched_n}
C {sky130_fd_pr/nfet_01v8.sym} -740 -620 0 0 {name=MSET W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -760 -620 0 0 {name=l9 sig_type=std_logic lab=hold}
C {lab_pin.sym} -720 -590 0 1 {name=l10 sig_type=std_logic lab=release}
C {lab_pin.sym} -720 -620 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} -620 -620 0 0 {name=CLL W=5 L=5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} -620 -590 0 1 {name=l12 sig_type=std_logic lab=VSS}

N -600 -960 -480 -960 {lab=latched}
N -480 -960 -480 -930 {lab=latched}
N -480 -960 -380 -960 {lab=latched}
N -380 -960 -380 -930 {lab=latched}
N -380 -960 -300 -960 {lab=latched}
C {lab_pin.sym} -300 -960 0 1 {name=l13 sig_type=std_logic lab=latched}
C {sky130_fd_pr/nfet_01v8.sym} -500 -900 0 0 {name=MCLR W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -520 -900 0 0 {name=l14 sig_type=std_logic lab=release}
C {lab_pin.sym} -480 -870 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -480 -900 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} -380 -900 0 0 {name=CLH W=5 L=5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} -380 -870 0 1 {name=l17 sig_type=std_logic lab=VDD}

B 4 -1180 -500 -260 -100 {dash=5 fill=false}
T {hold device MH and its gate gh} -1170 -495 0 0 0.35 0.35 {layer=4}
T {MH: holds vout at VDD with a few kOhm; hvt so that it cannot conduct back before MR refreshes gh.
MR: gate at VDD, so gh stays within MR's own threshold of vout while gp1 has no edge early in
the soft start. Standard threshold, below MH's, so MH cannot conduct vout back to VDD.
MC: cascode, small; only gh to move. p-well at VSS, because with it at hold_n the drain junction
was 0.6 to 0.7 V forward while hold_n rose ahead of gh in RELEASE.
MPH: hvt because it is off in OFF, W 0.5 as for MR; driven by the latch, not by hold.
MNH: L 1 with CHN, so gh follows hold_n down through MC when gh starts above VDD. At L 2 its
channel charge kicked hold_n and gh 0.1 V below ground as release cleared the latch.
CHN: about 60 fF, as CRN.} -220 -490 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_hvt.sym} -500 -400 0 0 {name=MH W=2 L=0.5 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} -480 -430 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -480 -370 0 1 {name=l19 sig_type=std_logic lab=vout}
C {lab_pin.sym} -480 -400 0 1 {name=l20 sig_type=std_logic lab=vout}
C {sky130_fd_pr/pfet_01v8.sym} -800 -420 0 0 {name=MR W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -780 -450 0 1 {name=l21 sig_type=std_logic lab=vout}
C {lab_pin.sym} -820 -420 0 0 {name=l22 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -780 -420 0 1 {name=l23 sig_type=std_logic lab=vout}
C {sky130_fd_pr/nfet_01v8.sym} -800 -300 0 0 {name=MC W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -820 -300 0 0 {name=l24 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -780 -300 0 1 {name=l25 sig_type=std_logic lab=VSS}
N -780 -390 -780 -360 {lab=gh}
N -780 -360 -780 -330 {lab=gh}
N -780 -360 -600 -360 {lab=gh}
N -600 -360 -600 -400 {lab=gh}
N -600 -400 -520 -400 {lab=gh}
C {lab_pin.sym} -600 -360 0 1 {name=l26 sig_type=std_logic lab=gh}

C {sky130_fd_pr/pfet_01v8_hvt.sym} -1000 -280 0 0 {name=MPH W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} -980 -310 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -980 -280 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -1000 -160 0 0 {name=MNH W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -980 -130 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -980 -160 0 1 {name=l30 sig_type=std_logic lab=VSS}
N -980 -250 -980 -220 {lab=hold_n}
N -980 -220 -980 -190 {lab=hold_n}
N -980 -220 -880 -220 {lab=hold_n}
N -880 -220 -780 -220 {lab=hold_n}
N -780 -220 -780 -270 {lab=hold_n}
N -880 -220 -880 -190 {lab=hold_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} -880 -160 0 0 {name=CHN W=5 L=5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} -880 -130 0 1 {name=l31 sig_type=std_logic lab=VSS}
N -1020 -280 -1060 -280 {lab=latched}
N -1060 -280 -1060 -220 {lab=latched}
N -1060 -220 -1060 -160 {lab=latched}
N -1060 -160 -1020 -160 {lab=latched}
N -1060 -220 -1120 -220 {lab=latched}
C {lab_pin.sym} -1120 -220 0 0 {name=l32 sig_type=std_logic lab=latched}

B 4 -1180 -60 -260 360 {dash=5 fill=false}
T {release level shifter: gate gs of MS} -1170 -55 0 0 0.35 0.35 {layer=4}
T {MS: sets gh to VDD in RELEASE; slow, to avoid kicking gh past VDD. W is 0.5 because the ss model
of the 0.42/0.5 hvt size leaks about 0.1 to 1 uA at zero Vgs.
MSU: gs follows vout once vout passes VDD plus a threshold; W 0.5 as for MR.
MSB: weak keeper of gs at VDD in OFF, loses to MRC in RELEASE; W 0.5 as for MS.
MRC: cascode, holds gs at VDD minus a threshold at most. p-well at VSS, because gs rests a threshold
below release_n after RELEASE and the drain junction was 0.55 V forward.
MPR: W 0.5 as for MR.
MNR: L 1 with CRN, so gs falls over some ns and does not push gh above VDD. At L 2 its own gate
charge kicked release_n 0.35 V below ground as release fell.
CRN: about 60 fF; slows release_n and absorbs the gate kick of MNR.} -220 -50 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_hvt.sym} -1000 180 0 0 {name=MPR W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} -980 150 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -980 180 0 1 {name=l34 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -1000 300 0 0 {name=MNR W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -980 330 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -980 300 0 1 {name=l36 sig_type=std_logic lab=VSS}
N -980 210 -980 240 {lab=release_n}
N -980 240 -980 270 {lab=release_n}
N -980 240 -880 240 {lab=release_n}
N -880 240 -780 240 {lab=release_n}
N -780 240 -780 210 {lab=release_n}
N -880 240 -880 270 {lab=release_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} -880 300 0 0 {name=CRN W=5 L=5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} -880 330 0 1 {name=l37 sig_type=std_logic lab=VSS}
N -1020 180 -1060 180 {lab=release}
N -1060 180 -1060 240 {lab=release}
N -1060 240 -1060 300 {lab=release}
N -1060 300 -1020 300 {lab=release}
N -1060 240 -1120 240 {lab=release}
C {lab_pin.sym} -1120 240 0 0 {name=l38 sig_type=std_logic lab=release}

C {sky130_fd_pr/nfet_01v8.sym} -800 180 0 0 {name=MRC W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -820 180 0 0 {name=l39 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -780 180 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} -800 60 0 0 {name=MSU W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} -780 30 0 1 {name=l41 sig_type=std_logic lab=vout}
C {lab_pin.sym} -820 60 0 0 {name=l42 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -780 60 0 1 {name=l43 sig_type=std_logic lab=vout}
N -780 90 -780 120 {lab=gs}
N -780 120 -780 150 {lab=gs}
N -780 120 -540 120 {lab=gs}
N -540 120 -540 90 {lab=gs}
N -540 120 -480 120 {lab=gs}
N -480 120 -480 60 {lab=gs}
N -480 60 -440 60 {lab=gs}
C {sky130_fd_pr/pfet_01v8_hvt.sym} -560 60 0 0 {name=MSB W=0.5 L=0.5 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} -540 30 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -580 60 0 0 {name=l45 sig_type=std_logic lab=gh}
C {lab_pin.sym} -540 60 0 1 {name=l46 sig_type=std_logic lab=vout}
C {sky130_fd_pr/pfet_01v8_hvt.sym} -420 60 0 0 {name=MS W=0.5 L=0.5 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} -400 30 0 1 {name=l47 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -400 60 0 1 {name=l48 sig_type=std_logic lab=vout}
N -400 90 -400 140 {lab=gh}
C {lab_pin.sym} -400 140 0 1 {name=l49 sig_type=std_logic lab=gh}

B 4 700 -1040 1900 -500 {dash=5 fill=false}
T {discharge MD, its gate gd and the restore of gd} 710 -1035 0 0 0.35 0.35 {layer=4}
T {MPD1: holds discharge_n at VDD against the kick edge coupled back through MND2.
MND1: minimum.
MPD2: lifts the bottom plate of CD in a few ns.
MND2: slow fall, so gd returns to VDD without undershoot on kick.
CD: 0.52 pF, bootstraps gd by about 0.9 VDD.
CDL: divider with CD, keeps gd below VDD plus 1.98 V.
MG1: restores gd to VDD; long, so it bleeds little of the boost before MG2 turns it off.
MG2: pulls gdb to VDD against MGR in DISCHARGE.
MGR: weak, holds gdb at vout while running.
MD: 140 pF from 2VDD to VDD plus 50 mV in about 1.1 us at ss, 1.71 V, -20 C, a quarter of the
eight-cycle DISCHARGE. At 0.42 um it needed 3.4 us.
MDP1: brings gp1 to VDD in DISCHARGE. The core's inverter leaves it floating a threshold above vout
once vout is near VDD, and the SETTLE pulse of CKA is held back by the predriver with the plates low.
Long, so it hardly loads gp1 while vout is still high.
MDP2: as MDP1, for gp2.} 710 -480 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_hvt.sym} 860 -880 0 0 {name=MPD1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 880 -910 0 1 {name=l50 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 -880 0 1 {name=l51 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 860 -760 0 0 {name=MND1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 -730 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 880 -760 0 1 {name=l53 sig_type=std_logic lab=VSS}
N 880 -850 880 -820 {lab=discharge_n}
N 880 -820 880 -790 {lab=discharge_n}
N 880 -820 1000 -820 {lab=discharge_n}
N 840 -880 800 -880 {lab=discharge}
N 800 -880 800 -820 {lab=discharge}
N 800 -820 800 -760 {lab=discharge}
N 800 -760 840 -760 {lab=discharge}
N 800 -820 740 -820 {lab=discharge}
C {lab_pin.sym} 740 -820 0 0 {name=l54 sig_type=std_logic lab=discharge}

C {sky130_fd_pr/pfet_01v8_hvt.sym} 1060 -880 0 0 {name=MPD2 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1080 -910 0 1 {name=l55 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1080 -880 0 1 {name=l56 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1060 -760 0 0 {name=MND2 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 -730 0 1 {name=l57 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1080 -760 0 1 {name=l58 sig_type=std_logic lab=VSS}
N 1080 -850 1080 -820 {lab=kick}
N 1080 -820 1080 -790 {lab=kick}
N 1040 -880 1000 -880 {lab=discharge_n}
N 1000 -880 1000 -820 {lab=discharge_n}
N 1000 -820 1000 -760 {lab=discharge_n}
N 1000 -760 1040 -760 {lab=discharge_n}

N 1080 -820 1200 -820 {lab=kick}
N 1200 -820 1200 -840 {lab=kick}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -870 0 0 {name=CD W=16 L=16 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 1200 -900 1200 -960 {lab=gd}
N 1200 -960 1300 -960 {lab=gd}
N 1300 -960 1300 -930 {lab=gd}
N 1300 -960 1460 -960 {lab=gd}
N 1460 -960 1460 -890 {lab=gd}
C {lab_pin.sym} 1200 -960 0 0 {name=l59 sig_type=std_logic lab=gd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 -900 0 0 {name=CDL W=5 L=5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1300 -870 0 1 {name=l60 sig_type=std_logic lab=VSS}

C {sky130_fd_pr/nfet_01v8.sym} 1480 -860 0 1 {name=MG1 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 -830 0 0 {name=l61 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1460 -860 0 0 {name=l62 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1660 -880 0 0 {name=MGR W=0.42 L=1 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1680 -910 0 1 {name=l63 sig_type=std_logic lab=vout}
C {lab_pin.sym} 1640 -880 0 0 {name=l64 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1680 -880 0 1 {name=l65 sig_type=std_logic lab=vout}
C {sky130_fd_pr/nfet_01v8.sym} 1660 -760 0 0 {name=MG2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1640 -760 0 0 {name=l66 sig_type=std_logic lab=gd}
C {lab_pin.sym} 1680 -730 0 1 {name=l67 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1680 -760 0 1 {name=l68 sig_type=std_logic lab=VDD}
N 1680 -850 1680 -820 {lab=gdb}
N 1680 -820 1680 -790 {lab=gdb}
N 1680 -820 1560 -820 {lab=gdb}
N 1560 -820 1560 -860 {lab=gdb}
N 1560 -860 1500 -860 {lab=gdb}

C {sky130_fd_pr/nfet_01v8.sym} 1260 -600 0 0 {name=MD W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 -630 0 1 {name=l69 sig_type=std_logic lab=vout}
C {lab_pin.sym} 1240 -600 0 0 {name=l70 sig_type=std_logic lab=gd}
C {lab_pin.sym} 1280 -570 0 1 {name=l71 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1280 -600 0 1 {name=l72 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -600 0 0 {name=MDP1 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -630 0 1 {name=l73 sig_type=std_logic lab=gp1}
C {lab_pin.sym} 1480 -600 0 0 {name=l74 sig_type=std_logic lab=gd}
C {lab_pin.sym} 1520 -570 0 1 {name=l75 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 -600 0 1 {name=l76 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1740 -600 0 0 {name=MDP2 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1760 -630 0 1 {name=l77 sig_type=std_logic lab=gp2}
C {lab_pin.sym} 1720 -600 0 0 {name=l78 sig_type=std_logic lab=gd}
C {lab_pin.sym} 1760 -570 0 1 {name=l79 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1760 -600 0 1 {name=l80 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -1100 -680 0 0 {name=l81 sig_type=std_logic lab=latched_n}
C {lab_pin.sym} -780 -220 0 1 {name=l82 sig_type=std_logic lab=hold_n}
C {lab_pin.sym} -780 240 0 1 {name=l83 sig_type=std_logic lab=release_n}
C {lab_pin.sym} -480 120 0 1 {name=l84 sig_type=std_logic lab=gs}
C {lab_pin.sym} 1000 -880 0 0 {name=l85 sig_type=std_logic lab=discharge_n}
C {lab_pin.sym} 1200 -820 0 1 {name=l86 sig_type=std_logic lab=kick}
C {lab_pin.sym} 1560 -820 0 0 {name=l87 sig_type=std_logic lab=gdb}
