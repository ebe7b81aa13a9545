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
C {ipin.sym} -1200 50 0 0 {name=p8 lab=step0}
C {ipin.sym} -1200 80 0 0 {name=p9 lab=step1}
C {ipin.sym} -1200 110 0 0 {name=p10 lab=step2}
C {ipin.sym} -1200 140 0 0 {name=p11 lab=bypass}
C {ipin.sym} -1200 170 0 0 {name=p12 lab=hold}
C {ipin.sym} -1200 200 0 0 {name=p13 lab=release}
C {ipin.sym} -1200 230 0 0 {name=p14 lab=discharge}
C {ipin.sym} -1200 260 0 0 {name=p15 lab=settle}
C {opin.sym} -1200 290 0 0 {name=p16 lab=clkbuf}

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
C {lab_pin.sym} -340 90 0 0 {name=l13 sig_type=std_logic lab=run}
C {lab_pin.sym} -340 110 0 0 {name=l14 sig_type=std_logic lab=step0}
C {lab_pin.sym} -340 130 0 0 {name=l15 sig_type=std_logic lab=step1}
C {lab_pin.sym} -340 150 0 0 {name=l16 sig_type=std_logic lab=step2}
C {lab_pin.sym} -340 170 0 0 {name=l17 sig_type=std_logic lab=bypass}
C {lab_pin.sym} -340 190 0 0 {name=l18 sig_type=std_logic lab=b1}
C {lab_pin.sym} -340 210 0 0 {name=l19 sig_type=std_logic lab=b2}
C {lab_pin.sym} -60 10 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -60 30 0 1 {name=l21 sig_type=std_logic lab=VSS}
N -60 50 100 50 {lab=up1_n0}
C {lab_pin.sym} 100 50 0 1 {name=l22 sig_type=std_logic lab=up1_n0}
N -60 70 100 70 {lab=up1_n1}
C {lab_pin.sym} 100 70 0 1 {name=l23 sig_type=std_logic lab=up1_n1}
N -60 90 100 90 {lab=up1_n2}
C {lab_pin.sym} 100 90 0 1 {name=l24 sig_type=std_logic lab=up1_n2}
N -60 110 100 110 {lab=up1_n3}
C {lab_pin.sym} 100 110 0 1 {name=l25 sig_type=std_logic lab=up1_n3}
N -60 130 100 130 {lab=down1_0}
C {lab_pin.sym} 100 130 0 1 {name=l26 sig_type=std_logic lab=down1_0}
N -60 150 100 150 {lab=down1_1}
C {lab_pin.sym} 100 150 0 1 {name=l27 sig_type=std_logic lab=down1_1}
N -60 170 100 170 {lab=down1_2}
C {lab_pin.sym} 100 170 0 1 {name=l28 sig_type=std_logic lab=down1_2}
N -60 190 100 190 {lab=down1_3}
C {lab_pin.sym} 100 190 0 1 {name=l29 sig_type=std_logic lab=down1_3}
N -60 210 100 210 {lab=up2_n0}
C {lab_pin.sym} 100 210 0 1 {name=l30 sig_type=std_logic lab=up2_n0}
N -60 230 100 230 {lab=up2_n1}
C {lab_pin.sym} 100 230 0 1 {name=l31 sig_type=std_logic lab=up2_n1}
N -60 250 100 250 {lab=up2_n2}
C {lab_pin.sym} 100 250 0 1 {name=l32 sig_type=std_logic lab=up2_n2}
N -60 270 100 270 {lab=up2_n3}
C {lab_pin.sym} 100 270 0 1 {name=l33 sig_type=std_logic lab=up2_n3}
N -60 290 100 290 {lab=down2_0}
C {lab_pin.sym} 100 290 0 1 {name=l34 sig_type=std_logic lab=down2_0}
N -60 310 100 310 {lab=down2_1}
C {lab_pin.sym} 100 310 0 1 {name=l35 sig_type=std_logic lab=down2_1}
N -60 330 100 330 {lab=down2_2}
C {lab_pin.sym} 100 330 0 1 {name=l36 sig_type=std_logic lab=down2_2}
N -60 350 100 350 {lab=down2_3}
C {lab_pin.sym} 100 350 0 1 {name=l37 sig_type=std_logic lab=down2_3}
N -60 370 100 370 {lab=kick1_n}
C {lab_pin.sym} 100 370 0 1 {name=l38 sig_type=std_logic lab=kick1_n}
N -60 390 100 390 {lab=kick2_n}
C {lab_pin.sym} 100 390 0 1 {name=l39 sig_type=std_logic lab=kick2_n}
N -60 410 100 410 {lab=refill1_n}
C {lab_pin.sym} 100 410 0 1 {name=l40 sig_type=std_logic lab=refill1_n}
N -60 430 100 430 {lab=refill2_n}
C {lab_pin.sym} 100 430 0 1 {name=l41 sig_type=std_logic lab=refill2_n}
N -60 450 100 450 {lab=hold1_1}
C {lab_pin.sym} 100 450 0 1 {name=l42 sig_type=std_logic lab=hold1_1}
N -60 470 100 470 {lab=hold1_2}
C {lab_pin.sym} 100 470 0 1 {name=l43 sig_type=std_logic lab=hold1_2}
N -60 490 100 490 {lab=hold1_3}
C {lab_pin.sym} 100 490 0 1 {name=l44 sig_type=std_logic lab=hold1_3}
N -60 510 100 510 {lab=hold2_1}
C {lab_pin.sym} 100 510 0 1 {name=l45 sig_type=std_logic lab=hold2_1}
N -60 530 100 530 {lab=hold2_2}
C {lab_pin.sym} 100 530 0 1 {name=l46 sig_type=std_logic lab=hold2_2}
N -60 550 100 550 {lab=hold2_3}
C {lab_pin.sym} 100 550 0 1 {name=l47 sig_type=std_logic lab=hold2_3}
N -60 570 100 570 {lab=cka_n}
C {lab_pin.sym} 100 570 0 1 {name=l48 sig_type=std_logic lab=cka_n}
N -60 590 100 590 {lab=ckb_n}
C {lab_pin.sym} 100 590 0 1 {name=l49 sig_type=std_logic lab=ckb_n}

T {power stage, drawn} 280 -30 0 0 0.35 0.35 {layer=4}
C {lift_core.sym} 400 40 0 0 {name=xcore}
N 200 50 260 50 {lab=up1_n0}
C {lab_pin.sym} 200 50 0 0 {name=l50 sig_type=std_logic lab=up1_n0}
N 200 70 260 70 {lab=up1_n1}
C {lab_pin.sym} 200 70 0 0 {name=l51 sig_type=std_logic lab=up1_n1}
N 200 90 260 90 {lab=up1_n2}
C {lab_pin.sym} 200 90 0 0 {name=l52 sig_type=std_logic lab=up1_n2}
N 200 110 260 110 {lab=up1_n3}
C {lab_pin.sym} 200 110 0 0 {name=l53 sig_type=std_logic lab=up1_n3}
N 200 130 260 130 {lab=down1_0}
C {lab_pin.sym} 200 130 0 0 {name=l54 sig_type=std_logic lab=down1_0}
N 200 150 260 150 {lab=down1_1}
C {lab_pin.sym} 200 150 0 0 {name=l55 sig_type=std_logic lab=down1_1}
N 200 170 260 170 {lab=down1_2}
C {lab_pin.sym} 200 170 0 0 {name=l56 sig_type=std_logic lab=down1_2}
N 200 190 260 190 {lab=down1_3}
C {lab_pin.sym} 200 190 0 0 {name=l57 sig_type=std_logic lab=down1_3}
N 200 210 260 210 {lab=up2_n0}
C {lab_pin.sym} 200 210 0 0 {name=l58 sig_type=std_logic lab=up2_n0}
N 200 230 260 230 {lab=up2_n1}
C {lab_pin.sym} 200 230 0 0 {name=l59 sig_type=std_logic lab=up2_n1}
N 200 250 260 250 {lab=up2_n2}
C {lab_pin.sym} 200 250 0 0 {name=l60 sig_type=std_logic lab=up2_n2}
N 200 270 260 270 {lab=up2_n3}
C {lab_pin.sym} 200 270 0 0 {name=l61 sig_type=std_logic lab=up2_n3}
N 200 290 260 290 {lab=down2_0}
C {lab_pin.sym} 200 290 0 0 {name=l62 sig_type=std_logic lab=down2_0}
N 200 310 260 310 {lab=down2_1}
C {lab_pin.sym} 200 310 0 0 {name=l63 sig_type=std_logic lab=down2_1}
N 200 330 260 330 {lab=down2_2}
C {lab_pin.sym} 200 330 0 0 {name=l64 sig_type=std_logic lab=down2_2}
N 200 350 260 350 {lab=down2_3}
C {lab_pin.sym} 200 350 0 0 {name=l65 sig_type=std_logic lab=down2_3}
N 200 370 260 370 {lab=cka_n}
C {lab_pin.sym} 200 370 0 0 {name=l66 sig_type=std_logic lab=cka_n}
N 200 390 260 390 {lab=ckb_n}
C {lab_pin.sym} 200 390 0 0 {name=l67 sig_type=std_logic lab=ckb_n}
N 200 410 260 410 {lab=kick1_n}
C {lab_pin.sym} 200 410 0 0 {name=l68 sig_type=std_logic lab=kick1_n}
N 200 430 260 430 {lab=kick2_n}
C {lab_pin.sym} 200 430 0 0 {name=l69 sig_type=std_logic lab=kick2_n}
N 200 450 260 450 {lab=refill1_n}
C {lab_pin.sym} 200 450 0 0 {name=l70 sig_type=std_logic lab=refill1_n}
N 200 470 260 470 {lab=refill2_n}
C {lab_pin.sym} 200 470 0 0 {name=l71 sig_type=std_logic lab=refill2_n}
N 200 490 260 490 {lab=hold1_1}
C {lab_pin.sym} 200 490 0 0 {name=l72 sig_type=std_logic lab=hold1_1}
N 200 510 260 510 {lab=hold1_2}
C {lab_pin.sym} 200 510 0 0 {name=l73 sig_type=std_logic lab=hold1_2}
N 200 530 260 530 {lab=hold1_3}
C {lab_pin.sym} 200 530 0 0 {name=l74 sig_type=std_logic lab=hold1_3}
N 200 550 260 550 {lab=hold2_1}
C {lab_pin.sym} 200 550 0 0 {name=l75 sig_type=std_logic lab=hold2_1}
N 200 570 260 570 {lab=hold2_2}
C {lab_pin.sym} 200 570 0 0 {name=l76 sig_type=std_logic lab=hold2_2}
N 200 590 260 590 {lab=hold2_3}
C {lab_pin.sym} 200 590 0 0 {name=l77 sig_type=std_logic lab=hold2_3}
C {lab_pin.sym} 540 50 0 1 {name=l78 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 70 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 90 0 1 {name=l80 sig_type=std_logic lab=vout}
C {lab_pin.sym} 540 110 0 1 {name=l81 sig_type=std_logic lab=v1}
C {lab_pin.sym} 540 130 0 1 {name=l82 sig_type=std_logic lab=v2}
C {lab_pin.sym} 540 150 0 1 {name=l83 sig_type=std_logic lab=gp1}
C {lab_pin.sym} 540 170 0 1 {name=l84 sig_type=std_logic lab=gp2}
C {lab_pin.sym} 540 190 0 1 {name=l85 sig_type=std_logic lab=b1}
C {lab_pin.sym} 540 210 0 1 {name=l86 sig_type=std_logic lab=b2}

T {output clamp} 800 -60 0 0 0.35 0.35 {layer=4}
C {lift_clamp.sym} 900 100 0 0 {name=xclamp}
C {lab_pin.sym} 900 0 0 1 {name=l87 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 900 200 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 60 0 1 {name=l89 sig_type=std_logic lab=vout}
C {lab_pin.sym} 780 30 0 0 {name=l90 sig_type=std_logic lab=gp2}
C {lab_pin.sym} 780 60 0 0 {name=l91 sig_type=std_logic lab=gp1}
C {lab_pin.sym} 780 90 0 0 {name=l92 sig_type=std_logic lab=hold}
C {lab_pin.sym} 780 120 0 0 {name=l93 sig_type=std_logic lab=release}
C {lab_pin.sym} 780 150 0 0 {name=l94 sig_type=std_logic lab=discharge}
