v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -700 -160 0 0 {name=p1 lab=VDD}
C {iopin.sym} -700 -130 0 0 {name=p2 lab=VSS}
C {ipin.sym} -700 -100 0 0 {name=p3 lab=clk}
C {ipin.sym} -700 -70 0 0 {name=p4 lab=en}
C {ipin.sym} -700 -40 0 0 {name=p5 lab=reset_n}
C {opin.sym} -700 -10 0 0 {name=p6 lab=ready}
C {iopin.sym} -700 20 0 0 {name=p7 lab=vout}

T {wake-up sequencer, sky130_fd_sc_hd cells} -420 -60 0 0 0.35 0.35 {layer=4}
C {lift_sequencer.sym} -300 0 0 0 {name=xseq}
C {lab_pin.sym} -440 10 0 0 {name=l1 sig_type=std_logic lab=clkbuf}
C {lab_pin.sym} -440 30 0 0 {name=l2 sig_type=std_logic lab=en}
C {lab_pin.sym} -440 50 0 0 {name=l3 sig_type=std_logic lab=reset_n}
C {lab_pin.sym} -440 90 0 0 {name=l4 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -440 110 0 0 {name=l5 sig_type=std_logic lab=VSS}
N -160 10 -120 10 {lab=ready}
N -120 10 -120 -30 {lab=ready}
C {lab_pin.sym} -120 -30 0 1 {name=l6 sig_type=std_logic lab=ready}
N -160 30 -50 30 {lab=run}
N -50 30 60 30 {lab=run}
C {lab_wire.sym} -50 30 0 0 {name=l7 sig_type=std_logic lab=run}
N -160 50 -50 50 {lab=step0}
N -50 50 60 50 {lab=step0}
C {lab_wire.sym} -50 50 0 0 {name=l8 sig_type=std_logic lab=step0}
N -160 70 -50 70 {lab=step1}
N -50 70 60 70 {lab=step1}
C {lab_wire.sym} -50 70 0 0 {name=l9 sig_type=std_logic lab=step1}
N -160 90 -50 90 {lab=step2}
N -50 90 60 90 {lab=step2}
C {lab_wire.sym} -50 90 0 0 {name=l10 sig_type=std_logic lab=step2}
N -160 110 -50 110 {lab=bypass}
N -50 110 60 110 {lab=bypass}
C {lab_wire.sym} -50 110 0 0 {name=l11 sig_type=std_logic lab=bypass}
N -160 130 -50 130 {lab=hold}
N -50 130 60 130 {lab=hold}
C {lab_wire.sym} -50 130 0 0 {name=l12 sig_type=std_logic lab=hold}
N -160 150 -50 150 {lab=release}
N -50 150 60 150 {lab=release}
C {lab_wire.sym} -50 150 0 0 {name=l13 sig_type=std_logic lab=release}
N -160 170 -50 170 {lab=discharge}
N -50 170 60 170 {lab=discharge}
C {lab_wire.sym} -50 170 0 0 {name=l14 sig_type=std_logic lab=discharge}
N -160 190 -50 190 {lab=settle}
N -50 190 60 190 {lab=settle}
C {lab_wire.sym} -50 190 0 0 {name=l15 sig_type=std_logic lab=settle}

T {clock generator, predrivers, power stage and clamp} 80 -110 0 0 0.35 0.35 {layer=4}
C {lift_analog.sym} 200 -40 0 0 {name=xanalog}
C {lab_pin.sym} 60 -30 0 0 {name=l16 sig_type=std_logic lab=clk}
C {lab_pin.sym} 60 -10 0 0 {name=l17 sig_type=std_logic lab=en}
C {lab_pin.sym} 60 10 0 0 {name=l18 sig_type=std_logic lab=reset_n}
C {lab_pin.sym} 340 -30 0 1 {name=l19 sig_type=std_logic lab=vout}
C {lab_pin.sym} 340 -10 0 1 {name=l20 sig_type=std_logic lab=clkbuf}
C {lab_pin.sym} 340 10 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 340 30 0 1 {name=l22 sig_type=std_logic lab=VSS}
