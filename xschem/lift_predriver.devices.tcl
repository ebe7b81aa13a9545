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
proc nor2 {name a b out wn wp comment} {
    nmos ${name}NA $out $a VSS VSS $wn 0.15 1 $comment
    nmos ${name}NB $out $b VSS VSS $wn 0.15 1 $comment
    pmos_hvt ${name}PA ${name}_mid $a VDD VDD $wp 0.15 1 $comment
    pmos_hvt ${name}PB $out $b ${name}_mid VDD $wp 0.15 1 $comment
    nmos ${name}CP VSS ${name}_mid VSS VSS [expr {$wp / 2}] 2 1 {gate capacitor, keeps the stack node within the rails}
}

# one branch: ck, its plate, its auxiliary phase
proc branch {k ck aux} {
    set n [string index $aux end]
    inv MI${k}A $ck ck${k}_n 0.42 0.84 {input, minimum load on the phase}
    inv MI${k}B ck${k}_n ck${k}_p 0.42 0.84 {input buffer}
    inv MI${n}A $aux ck${n}_in_n 0.42 0.84 {input, minimum load on the phase}
    inv MI${n}C ck${n}_in_n ck${n}_p 0.42 0.84 {input buffer}

    # soft start: gp falls first, the plate is held until lift and then rises on a limited current
    nand2 ML${k}M ck${k}_p ck${n}_p both${k}_n 0.42 0.84 {auxiliary phase inside ck only}
    inv ML${k}N both${k}_n both${k} 0.42 0.84 {auxiliary phase inside ck only}
    inv ML${k}A both${k} lift${k}_d_n 0.42 0.84 {slow fall sets the hold after the auxiliary edge} 1 0.15
    mim CL${k} lift${k}_d_n VSS 4 4 1 {hold delay}
    inv ML${k}B lift${k}_d_n lift${k}_d 0.42 0.84 {delayed auxiliary phase}
    nand2 ML${k}C both${k} lift${k}_d lift${k}_n 0.42 0.84 {rises late, falls with the auxiliary phase}
    nor2 ML${k}D lift${k}_n soft_mode_n gentle${k} 0.42 1.26 {limited-current rise of the plate}
    inv ML${k}E gentle${k} gentle${k}_n 0.42 0.84 {mirror switch drive}
    nand2 ML${k}F soft_mode gentle${k}_n wait${k}_n 0.42 0.84 {low while soft start waits for lift}

    # release latch: set by lift, cleared while ck is low, so the plate floats from the end of cka to the fall of ck
    nor2 ML${k}G ck${k}_n released${k}_b released${k} 0.42 1.26 {release latch}
    nor2 ML${k}H gentle${k} released${k} released${k}_b 0.42 1.26 {release latch}
    nor2 ML${k}J released${k} soft_mode_n hold${k} 0.42 1.26 {pull-down held until release}
    nor2 ML${k}K ck${k}_n hold${k} ck${k}_down 0.42 1.26 {ck as seen by the pull-down path}
    nand2 ML${k}L ck${k}_p wait${k}_n ck${k}_up_n 0.84 0.84 {ck as seen by the pull-up path}

    # pull-down path, waits for the pull-up gate to be high
    inv MF${k} up${k}_n up${k}_on 0.42 1.26 {threshold near VDD, so the pull-down waits for a closed pull-up}
    nor2 MND${k} ck${k}_down up${k}_on down${k}_on 0.42 1.26 {nonoverlap gate}
    inv MD${k}A down${k}_on down${k}_on_n 0.42 1.26 {taper}
    inv MD${k}B down${k}_on_n down${k} 1.5 3 {drives the 10 um pull-down}

    # pull-up path, waits for the pull-down gate to be low
    nor2 MNU${k} ck${k}_up_n down${k} up${k}_on_raw 0.42 1.26 {nonoverlap gate}
    inv MW${k} up${k}_on_raw weak${k}_n 0.42 1.26 {drives the weak pull-up and the ramp}

    # the strong pull-up follows after a short ramp; in soft start it never switches fully on
    pmos_hvt MR${k}PA ramp${k} weak${k}_n ramp${k}_top VDD 1 0.15 1 {ramp switch}
    pmos_hvt MR${k}PF ramp${k}_top soft_mode VDD VDD 1 0.15 1 {ramp charges only outside soft start}
    nmos MR${k}N ramp${k} weak${k}_n VSS VSS 0.42 0.15 1 {ramp reset}
    mim CR${k} ramp${k} VSS 5 5 1 {ramp capacitor, about 55 fF}
    nor2 MK${k}S b${k}_low soft_mode b${k}_go 0.42 1.26 {plate sense ignored in soft start}
    oai21 MS${k}A up${k}_on_raw ramp${k} b${k}_go strong${k}_a 0.84 0.84 {sees the slow ramp, kept small}
    inv MS${k}B strong${k}_a strong${k}_b 0.84 1.68 {taper}
    nmos MS${k}CN up${k}_n strong${k}_b VSS VSS 2 0.15 1 {drives the 25 um pull-up}
    pmos_hvt MS${k}CP up${k}_n strong${k}_b up${k}_top VDD 4 0.15 1 {drives the 25 um pull-up}
    pmos_hvt MS${k}CS up${k}_top gentle${k} VDD VDD 8 0.15 1 {opens while the pull-up mirrors}

    # current mirror onto the 25 um pull-up during lift
    pmos_hvt MB${k}S mirror${k}_top gentle${k}_n VDD VDD 2 0.15 1 {mirror switch}
    pmos_hvt MB${k}R up${k}_n up${k}_n mirror${k}_top VDD 5 0.15 1 {replica of one fifth of the pull-up}
    nmos MB${k}N up${k}_n gentle${k} VSS VSS 0.42 8 1 {reference current}

    # in soft start cka reaches the core only after the plate current has stopped, so the plate never rises with gp high
    nand2 MQ${n}A up${k}_on_raw soft_mode lifting${k}_n 0.42 0.84 {low while the plate current flows}
    nand2 MQ${n}B ck${n}_in_n lifting${k}_n ck${n}_late 0.42 0.84 {cka, or a plate still lifting}

    # plate sense
    inv MK${k} b${k} b${k}_low 0.42 1.68 {threshold near 0.6 VDD} 0.3 0.15
    inv MH${k} b${k}_low b${k}_high 0.42 0.84 {plate sense}

    # auxiliary phase, held back while ck is high and the plate is still low, except in soft start
    # With ck low it passes at once, so the settle pulses reach CA and CB.
    # Each nand has the input that falls last, while the other input is low,
    # next to the output, so its stacked node is never left at 0 V when it falls.
    nor2 MQ${n}S b${k}_high soft_mode plate${k}_wait 0.42 1.26 {plate gating off in soft start}
    nand2 MQ${n} ck${k}_p plate${k}_wait pass${n} 0.84 0.84 {low only while ck is high and the plate is low}
    nand2 MG${n} pass${n} ck${n}_late ck${n}_n 1.68 1.68 {drives the auxiliary buffer, series pair twice the width}
}

# soft-start mode lasts a few us beyond soft, until the plates reach the top on the limited current
nmos MT tail soft VSS VSS 0.42 0.15 1 {clears the tail while soft is high}
pmos_hvt MTS1 tail VSS tail_s1 VDD 0.42 8 1 {stack of four 0.42/8, about 0.3 uA}
pmos_hvt MTS2 tail_s1 VSS tail_s2 VDD 0.42 8 1 {tail stack}
pmos_hvt MTS3 tail_s2 VSS tail_s3 VDD 0.42 8 1 {tail stack}
pmos_hvt MTS4 tail_s3 VSS VDD VDD 0.42 8 1 {tail stack}
mim CT tail VSS 30 30 1 {1.8 pF, about 5 us of tail}
inv MTI tail tail_n 0.42 0.84 {tail sense}
nor2 MTM soft tail_n soft_mode_n 0.42 1.26 {soft start mode}
inv MTN soft_mode_n soft_mode 0.42 0.84 {soft start mode}

branch 1 ck1 cka
branch 2 ck2 ckb
