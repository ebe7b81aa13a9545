foreach p {VDD VSS} { pin iopin $p }
foreach p {ck1 ck2 cka ckb soft b1 b2} { pin ipin $p }
foreach p {up1_n down1 weak1_n up2_n down2 weak2_n cka_n ckb_n} { pin opin $p }

note {every pmos is hvt, so the predriver stays within its leakage budget when the phases stop}

proc inv {name in out wn wp comment {ln 0.15} {lp 0.15}} {
    nmos ${name}N $out $in VSS VSS $wn $ln 1 $comment
    pmos_hvt ${name}P $out $in VDD VDD $wp $lp 1 $comment
}
proc oai21 {name a b c out wn wp comment} {
    nmos ${name}NA $out $a ${name}_low VSS $wn 0.15 1 $comment
    nmos ${name}NB ${name}_low $b VSS VSS $wn 0.15 1 $comment
    nmos ${name}NC ${name}_low $c VSS VSS $wn 0.15 1 $comment
    pmos_hvt ${name}PA $out $a VDD VDD $wp 0.15 1 $comment
    pmos_hvt ${name}PB ${name}_mid $b VDD VDD $wp 0.15 1 $comment
    pmos_hvt ${name}PC $out $c ${name}_mid VDD $wp 0.15 1 $comment
    pmos ${name}CN VDD ${name}_low VDD VDD $wn 2 1 {gate capacitor, keeps the stack node within the rails}
    nmos ${name}CP VSS ${name}_mid VSS VSS $wn 2 1 {gate capacitor, keeps the stack node within the rails}
}
proc nand2 {name a b out wn wp comment} {
    nmos ${name}NA $out $a ${name}_low VSS $wn 0.15 1 $comment
    nmos ${name}NB ${name}_low $b VSS VSS $wn 0.15 1 $comment
    pmos_hvt ${name}PA $out $a VDD VDD $wp 0.15 1 $comment
    pmos_hvt ${name}PB $out $b VDD VDD $wp 0.15 1 $comment
    pmos ${name}CN VDD ${name}_low VDD VDD $wn 2 1 {gate capacitor, keeps the stack node within the rails}
}
proc nor2 {name a b out wn wp comment {cap {}}} {
    nmos ${name}NA $out $a VSS VSS $wn 0.15 1 $comment
    nmos ${name}NB $out $b VSS VSS $wn 0.15 1 $comment
    pmos_hvt ${name}PA ${name}_mid $a VDD VDD $wp 0.15 1 $comment
    pmos_hvt ${name}PB $out $b ${name}_mid VDD $wp 0.15 1 $comment
    if {$cap eq ""} {
        set cap [list [expr {$wp / 2}] 2 {gate capacitor, keeps the stack node within the rails}]
    }
    lassign $cap cw cl ccomment
    nmos ${name}CP VSS ${name}_mid VSS VSS $cw $cl 1 $ccomment
}

# one branch: ck, its plate, its auxiliary phase
proc branch {k ck aux} {
    set n [string index $aux end]
    inv MI${k}A $ck ck${k}_n 0.42 0.84 {input, minimum load on the phase}
    inv MI${k}B ck${k}_n ck${k}_p 0.42 0.84 {input buffer}

    # pull-down path, waits for the pull-up gate to be high
    inv MF${k} up${k}_n up${k}_on 0.42 1.26 {threshold near VDD, so the pull-down waits for a closed pull-up}
    nor2 MND${k} ck${k}_p up${k}_on down${k}_on 0.42 1.26 {nonoverlap gate}
    inv MD${k}A down${k}_on down${k}_on_n 0.42 1.26 {taper}
    inv MD${k}B down${k}_on_n down${k} 1.5 3 {drives the 10 um pull-down}

    # pull-up path, waits for the pull-down gate to be low
    nor2 MNU${k} ck${k}_n down${k} up${k}_on_raw 0.42 1.26 {nonoverlap gate} {1.68 4 {gate capacitor of about 57 fF; when ck_n and down rise together, both PMOS channels empty into the stack node, which reached 0.17 V above VDD at tt with 11 fF}}
    inv MW${k} up${k}_on_raw weak${k}_n 0.42 1.26 {drives the weak pull-up and the ramp}

    # soft start: the strong pull-up waits for the plate to be high or for a ramp of about 150 ns
    pmos_hvt MR${k}PA ramp${k} weak${k}_n ramp${k}_top VDD 1 0.15 1 {ramp switch}
    pmos_hvt MR${k}PF ramp${k}_top soft VDD VDD 1 0.15 1 {fast ramp while soft is low}
    pmos_hvt MR${k}PS1 ramp${k}_top VSS ramp${k}_s1 VDD 0.5 2 1 {stack of 30 um sets the soft-start timeout; 0.5 wide, since 0.42 has a negative Pclm in the ss model. Short beside ramp_top, which drops when MRPA closes, since an 8 um device there pushed its channel charge onto s1, 0.11 V above VDD at ff}
    pmos_hvt MR${k}PS2 ramp${k}_s1 VSS ramp${k}_s2 VDD 0.5 4 1 {timeout stack, lengthened step by step away from ramp_top}
    pmos_hvt MR${k}PS3 ramp${k}_s2 VSS ramp${k}_s3 VDD 0.5 8 1 {timeout stack}
    pmos_hvt MR${k}PS4 ramp${k}_s3 VSS ramp${k}_s4 VDD 0.5 8 1 {timeout stack}
    pmos_hvt MR${k}PS5 ramp${k}_s4 VSS VDD VDD 0.5 8 1 {timeout stack}
    nmos MR${k}N ramp${k} weak${k}_n VSS VSS 0.42 0.15 1 {ramp reset}
    mim CR${k} ramp${k} VSS 5 5 1 {ramp capacitor, about 55 fF}
    oai21 MS${k}A up${k}_on_raw ramp${k} b${k}_high strong${k}_a 0.84 0.84 {sees the slow ramp, kept small}
    inv MS${k}B strong${k}_a strong${k}_b 0.84 1.68 {taper}
    inv MS${k}C strong${k}_b up${k}_n 2 4 {drives the 25 um pull-up}

    # plate sense
    inv MK${k} b${k} b${k}_low 0.42 1.68 {threshold near 0.6 VDD} 0.3 0.15
    inv MH${k} b${k}_low b${k}_high 0.42 0.84 {plate sense for the soft start}
    nmos MH${k}C VSS b${k}_high VSS VSS 0.84 2 1 {gate capacitor; without it the Miller charge of MH took b_high 0.09 V above VDD at ss as the plate fell}

    # auxiliary phase, held back while ck is high and the plate is still low
    # With ck low it passes at once, so the settle pulses reach CA and CB.
    # Each nand has the input that falls last, while the other input is low,
    # next to the output, so its stacked node is never left at 0 V when it falls.
    inv MI${n}A $aux ck${n}_in_n 0.42 0.84 {input, minimum load on the phase}
    inv MI${n}C ck${n}_in_n ck${n}_p 0.42 0.84 {input buffer}
    nand2 MQ${n} ck${k}_p b${k}_low pass${n} 0.84 0.84 {low only while ck is high and the plate is low}
    nand2 MG${n} pass${n} ck${n}_p ck${n}_n 1.68 1.68 {drives the auxiliary buffer, series pair twice the width}
}

branch 1 ck1 cka
branch 2 ck2 ckb
