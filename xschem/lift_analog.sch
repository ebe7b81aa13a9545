v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {every analog block, apart from the sequencer so that a bench can drive the sequencer's outputs} -1000 -260 0 0 0.3 0.3 {}
C {iopin.sym} -1200 -160 0 0 {name=p1 lab=VDD}
C {iopin.sym} -1200 -130 0 0 {name=p2 lab=VSS}
C {ipin.sym} -1200 -100 0 0 {name=p3 lab=clk}
C {ipin.sym} -1200 -70 0 0 {name=p4 lab=en}
C {ipin.sym} -1200 -40 0 0 {name=p5 lab=reset_n}
C {iopin.sym} -1200 -10 0 0 {name=p6 lab=vout}
C {ipin.sym} -1200 20 0 0 {name=p7 lab=run}
C {ipin.sym} -1200 50 0 0 {name=p8 lab=soft}
C {ipin.sym} -1200 80 0 0 {name=p9 lab=hold}
C {ipin.sym} -1200 110 0 0 {name=p10 lab=release}
C {ipin.sym} -1200 140 0 0 {name=p11 lab=discharge}
C {ipin.sym} -1200 170 0 0 {name=p12 lab=settle}
C {opin.sym} -1200 200 0 0 {name=p13 lab=clkbuf}

T {four phases} -820 -70 0 0 0.35 0.35 {layer=4}
C {lift_phases.sym} -700 0 0 0 {name=xphases}
C {lab_pin.sym} -840 10 0 0 {name=l1 sig_type=std_logic lab=clk}
C {lab_pin.sym} -840 30 0 0 {name=l2 sig_type=std_logic lab=en}
C {lab_pin.sym} -840 50 0 0 {name=l3 sig_type=std_logic lab=reset_n}
C {lab_pin.sym} -840 70 0 0 {name=l4 sig_type=std_logic lab=run}
C {lab_pin.sym} -840 90 0 0 {name=l5 sig_type=std_logic lab=settle}
C {lab_pin.sym} -840 110 0 0 {name=l6 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -840 130 0 0 {name=l7 sig_type=std_logic lab=VSS}
N -560 90 -500 90 {lab=clkbuf}
C {lab_pin.sym} -500 90 0 1 {name=l8 sig_type=std_logic lab=clkbuf}
N -560 10 -450 10 {lab=ck1}
N -450 10 -340 10 {lab=ck1}
C {lab_wire.sym} -450 10 0 0 {name=l9 sig_type=std_logic lab=ck1}
N -560 30 -450 30 {lab=ck2}
N -450 30 -340 30 {lab=ck2}
C {lab_wire.sym} -450 30 0 0 {name=l10 sig_type=std_logic lab=ck2}
N -560 50 -450 50 {lab=cka}
N -450 50 -340 50 {lab=cka}
C {lab_wire.sym} -450 50 0 0 {name=l11 sig_type=std_logic lab=cka}
N -560 70 -450 70 {lab=ckb}
N -450 70 -340 70 {lab=ckb}
C {lab_wire.sym} -450 70 0 0 {name=l12 sig_type=std_logic lab=ckb}

T {predrivers} -320 -70 0 0 0.35 0.35 {layer=4}
C {lift_predriver.sym} -200 0 0 0 {name=xpre}
C {lab_pin.sym} -340 90 0 0 {name=l13 sig_type=std_logic lab=soft}
C {lab_pin.sym} -340 110 0 0 {name=l14 sig_type=std_logic lab=b1}
C {lab_pin.sym} -340 130 0 0 {name=l15 sig_type=std_logic lab=b2}
C {lab_pin.sym} -60 10 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -60 30 0 1 {name=l17 sig_type=std_logic lab=VSS}
N -60 50 100 50 {lab=up1_n}
N 100 50 260 50 {lab=up1_n}
C {lab_wire.sym} 100 50 0 0 {name=l18 sig_type=std_logic lab=up1_n}
N -60 70 100 70 {lab=down1}
N 100 70 260 70 {lab=down1}
C {lab_wire.sym} 100 70 0 0 {name=l19 sig_type=std_logic lab=down1}
N -60 90 100 90 {lab=weak1_n}
N 100 90 260 90 {lab=weak1_n}
C {lab_wire.sym} 100 90 0 0 {name=l20 sig_type=std_logic lab=weak1_n}
N -60 110 100 110 {lab=up2_n}
N 100 110 260 110 {lab=up2_n}
C {lab_wire.sym} 100 110 0 0 {name=l21 sig_type=std_logic lab=up2_n}
N -60 130 100 130 {lab=down2}
N 100 130 260 130 {lab=down2}
C {lab_wire.sym} 100 130 0 0 {name=l22 sig_type=std_logic lab=down2}
N -60 150 100 150 {lab=weak2_n}
N 100 150 260 150 {lab=weak2_n}
C {lab_wire.sym} 100 150 0 0 {name=l23 sig_type=std_logic lab=weak2_n}
N -60 170 100 170 {lab=cka_n}
N 100 170 260 170 {lab=cka_n}
C {lab_wire.sym} 100 170 0 0 {name=l24 sig_type=std_logic lab=cka_n}
N -60 190 100 190 {lab=ckb_n}
N 100 190 260 190 {lab=ckb_n}
C {lab_wire.sym} 100 190 0 0 {name=l25 sig_type=std_logic lab=ckb_n}

T {power stage, drawn} 280 -30 0 0 0.35 0.35 {layer=4}
C {lift_core.sym} 400 40 0 0 {name=xcore}
C {lab_pin.sym} 540 50 0 1 {name=l26 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 70 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 90 0 1 {name=l28 sig_type=std_logic lab=vout}
C {lab_pin.sym} 540 110 0 1 {name=l29 sig_type=std_logic lab=v1}
C {lab_pin.sym} 540 130 0 1 {name=l30 sig_type=std_logic lab=v2}
C {lab_pin.sym} 540 150 0 1 {name=l31 sig_type=std_logic lab=gp1}
C {lab_pin.sym} 540 170 0 1 {name=l32 sig_type=std_logic lab=gp2}
C {lab_pin.sym} 540 190 0 1 {name=l33 sig_type=std_logic lab=b1}
C {lab_pin.sym} 540 210 0 1 {name=l34 sig_type=std_logic lab=b2}

T {output clamp} 800 -60 0 0 0.35 0.35 {layer=4}
C {lift_clamp.sym} 900 100 0 0 {name=xclamp}
C {lab_pin.sym} 900 0 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 900 200 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 60 0 1 {name=l37 sig_type=std_logic lab=vout}
C {lab_pin.sym} 780 30 0 0 {name=l38 sig_type=std_logic lab=gp2}
C {lab_pin.sym} 780 60 0 0 {name=l39 sig_type=std_logic lab=gp1}
C {lab_pin.sym} 780 90 0 0 {name=l40 sig_type=std_logic lab=hold}
C {lab_pin.sym} 780 120 0 0 {name=l41 sig_type=std_logic lab=release}
C {lab_pin.sym} 780 150 0 0 {name=l42 sig_type=std_logic lab=discharge}
