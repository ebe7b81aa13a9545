foreach p {VDD VSS} { pin iopin $p }
foreach p {ck1 ck2 cka ckb run step0 step1 step2 bypass b1 b2} { pin ipin $p }
foreach k {1 2} {
    foreach i {0 1 2 3} { pin opin up${k}_n$i }
    foreach i {0 1 2 3} { pin opin down${k}_$i }
}
foreach p {kick1_n kick2_n refill1_n refill2_n} { pin opin $p }
foreach k {1 2} {
    foreach i {1 2 3} { pin opin hold${k}_$i }
}
foreach p {cka_n ckb_n} { pin opin $p }

note {every pmos except MH1P and MH2P is hvt, so the predriver stays within its leakage budget when the phases stop}

proc inv {name in out wn wp comment {ln 0.15} {lp 0.15}} {
    nmos ${name}N $out $in VSS VSS $wn $ln 1 $comment
    pmos_hvt ${name}P $out $in VDD VDD $wp $lp 1 $comment
}
proc nand2 {name a b out wn wp comment} {
    nmos ${name}NA $out $a ${name}_low VSS $wn 0.15 1 $comment
    nmos ${name}NB ${name}_low $b VSS VSS $wn 0.15 1 $comment
    pmos_hvt ${name}PA $out $a VDD VDD $wp 0.15 1 $comment
    pmos_hvt ${name}PB $out $b VDD VDD $wp 0.15 1 $comment
    pmos ${name}CN VDD ${name}_low VDD VDD $wn 2 1 {gate capacitor, keeps the stack node within the rails}
}
proc nand3 {name a b c out wn wp comment} {
    nmos ${name}NA $out $a ${name}_low VSS $wn 0.15 1 $comment
    nmos ${name}NB ${name}_low $b ${name}_bottom VSS $wn 0.15 1 $comment
    nmos ${name}NC ${name}_bottom $c VSS VSS $wn 0.15 1 $comment
    pmos_hvt ${name}PA $out $a VDD VDD $wp 0.15 1 $comment
    pmos_hvt ${name}PB $out $b VDD VDD $wp 0.15 1 $comment
    pmos_hvt ${name}PC $out $c VDD VDD $wp 0.15 1 $comment
    pmos ${name}CN VDD ${name}_low VDD VDD $wn 2 1 {gate capacitor, keeps the stack node within the rails}
    pmos ${name}CM VDD ${name}_bottom VDD VDD $wn 2 1 {gate capacitor, keeps the stack node within the rails}
}
# D latch, transparent while g is high; q follows d and q_n is its inverse
proc latch {name d g g_n q q_n} {
    nmos ${name}TN ${name}_x $g $d VSS 0.42 0.15 1 {pass gate}
    pmos_hvt ${name}TP ${name}_x $g_n $d VDD 0.42 0.15 1 {pass gate}
    inv ${name}I ${name}_x $q_n 0.42 0.84 {latch}
    inv ${name}O $q_n $q 0.42 0.84 {output}
    # The clocked devices sit at the rails. Beside x, a stack node with its gate
    # capacitor would share its charge into x as the latch closes and could flip it.
    nmos ${name}FN ${name}_x $q_n ${name}_fn VSS 0.42 0.15 1 {feedback}
    nmos ${name}FNC ${name}_fn $g_n VSS VSS 0.42 0.15 1 {clocked feedback, on while g is low}
    pmos_hvt ${name}FP ${name}_x $q_n ${name}_fp VDD 0.42 0.15 1 {feedback}
    pmos_hvt ${name}FPC ${name}_fp $g VDD VDD 0.42 0.15 1 {clocked feedback}
    pmos ${name}CN VDD ${name}_fn VDD VDD 0.84 2 1 {gate capacitor; the clocked device's channel charge took the stack node 0.37 V past VDD}
    nmos ${name}CP VSS ${name}_fp VSS VSS 0.84 2 1 {gate capacitor, keeps the stack node within the rails}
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

# one branch: ck, its plate groups, its auxiliary phase
proc branch {k ck aux} {
    set n [string index $aux end]
    set o [expr {3 - $k}]
    inv MI${k}A $ck ck${k}_n 0.42 0.84 {input, minimum load on the phase}
    inv MI${k}B ck${k}_n ck${k}_p 0.84 1.68 {input buffer}

    # pull-down path, waits for the pull-up gate of group 0 to be high
    inv MF${k} up${k}_n0 up${k}_on 0.42 1.26 {threshold near VDD, so the pull-down waits for a closed pull-up}
    nor2 MND${k} ck${k}_p up${k}_on down${k}_on 0.84 2.52 {nonoverlap gate}
    inv MD${k}A down${k}_on down${k}_on_n 1.5 3 {drives the pull-down gates of four groups}
    inv MD${k}B down${k}_on_n down${k}_0 0.42 0.84 {drives the 1.4 um pull-down of group 0}

    # pull-up path, waits for the pull-down gate of group 0 to be low
    # It also waits for the other branch's plate to be down. In early SOFT that
    # plate falls through group 0's small pull-down for about 10 ns, longer than
    # the phases' nonoverlap, and this plate would otherwise rise into its fall.
    nand2 MW${k} ck${k}_p b${o}_down ck${k}_go_n 0.84 0.84 {other plate down}
    nor2 MNU${k} ck${k}_go_n down${k}_0 up${k}_on_raw 0.42 1.26 {nonoverlap gate} {1.68 4 {gate capacitor of about 57 fF; when ck_n and down rise together, both PMOS channels empty into the stack node, which reached 0.17 V above VDD at tt with 11 fF}}
    inv MS${k}A up${k}_on_raw strong${k}_a 0.84 1.68 {taper}
    inv MS${k}B strong${k}_a strong${k}_b 2 4 {drives the pull-up gates of four groups}
    inv MS${k}C strong${k}_b up${k}_n0 0.42 0.84 {drives the 3.5 um pull-up of group 0}

    # step and bypass latches, loaded while the plate is held down
    latch ML${k}S0 step0 down${k}_on down${k}_on_n enable${k}_1 enable${k}_1_n
    latch ML${k}S1 step1 down${k}_on down${k}_on_n enable${k}_2 enable${k}_2_n
    latch ML${k}S2 step2 down${k}_on down${k}_on_n enable${k}_3 enable${k}_3_n
    latch ML${k}B bypass down${k}_on down${k}_on_n bypass${k} bypass${k}_n

    # groups 1 to 3: a disabled group has its pull-up off and its pull-down on.
    # Each nand is a quarter faster than the group 0 inverter for its load, so no group
    # switches after group 0, whose gates alone feed the interlock.
    foreach i {1 2 3} scale {1 2 4} {
        set w [expr {1.05 * $scale}]
        nand2 MGU${k}_$i strong${k}_b enable${k}_$i up${k}_n$i $w $w {pull-up gate of the group}
        nand2 MGD${k}_$i down${k}_on_n enable${k}_$i down${k}_$i $w $w {pull-down gate of the group}
    }

    # hold-down of a disabled group. Its enable is latched again once the plate of
    # group 0 is below the trip point, because the step latches open as the plate
    # starts to fall, and a hold-down released then let a newly enabled plate go
    # 0.98 V below VSS.
    nand2 MPD${k} down${k}_on b${k}_down settled${k}_n 0.42 0.42 {plate down and held}
    inv MPS${k} settled${k}_n settled${k} 0.42 0.84 {plate down and held}
    # The nmos of each driver is a thirtieth of its hold-down. The hold-down's
    # gate-drain overlap couples the fall of an enabled plate onto hold, and with
    # 0.84 um against 72 um hold went 0.17 V below VSS at ff.
    foreach i {1 2 3} wn {2.4 2 1.3} {
        latch MLH${k}_$i enable${k}_$i settled${k} settled${k}_n held${k}_$i held${k}_${i}_n
        inv MHB${k}_$i held${k}_$i hold${k}_$i $wn 1.68 {drives the hold-down gate}
    }

    # plate sense for the bypass kick
    inv MK${k} b${k} b${k}_low 0.42 1.68 {threshold near 0.6 VDD} 0.3 0.15

    # plate sense for the auxiliary phase
    # CKA and CKB wait for the end of a slow SOFT plate edge, so this trip point sits
    # near 0.85 VDD. Only an lvt PMOS against a long NMOS reaches it, and it adds no
    # leakage when the phases stop, since the plate then rests at VSS.
    nmos MH${k}N b${k}_not_up b${k} VSS VSS 0.42 4 1 {weak, sets the high trip point; at 8 um long its channel charge took b_not_up 0.34 V below VSS}
    pmos_lvt MH${k}P b${k}_not_up b${k} VDD VDD 6 0.35 1 {strong, sets the high trip point}
    nmos MH${k}C VSS b${k}_not_up VSS VSS 3 4 1 {gate capacitor of about 100 fF, holds b_not_up within about 0.07 V of the rails on a 0.3 ns plate edge and delays the release by about 2 ns}

    # refill kick, once the plate is down and only while run is high
    # The pmos draws the charge of the channel it forms from b_down as the plate
    # falls. At 0.5/2 um against 25 fF that took b_down 0.19 V below VSS in the
    # macro, so the pmos is shorter, with the nmos and the capacitor scaled to keep
    # the trip point and the rise time.
    inv MT${k} b${k} b${k}_down 2.8 0.42 {threshold near 0.3 VDD} 0.15 1.2
    nmos MT${k}C VSS b${k}_down VSS VSS 1.4 3 1 {gate capacitor of about 35 fF}
    nand3 MRF${k} down${k}_on b${k}_down run refill${k}_n 0.84 0.42 {low while the plate is held down below the trip point}

    # auxiliary phase, held back while ck is high and the plate is not yet up
    # With ck low it passes at once, so the settle pulses reach CA and CB.
    # In bypass the phase kicks the bypass gate instead of CA.
    inv MI${n}A $aux ck${n}_in_n 0.42 0.84 {input, minimum load on the phase}
    inv MI${n}C ck${n}_in_n ck${n}_p 0.42 0.84 {input buffer}
    nand2 MQ${n} ck${k}_p b${k}_low pass${n} 0.84 0.84 {low only while ck is high and the plate is low}
    nand2 MQH${n} ck${k}_p b${k}_not_up pass${n}_up 0.84 0.84 {low only while ck is high and the plate is not up}
    nand3 MG${n} pass${n}_up ck${n}_p bypass${k}_n ck${n}_n 2.52 1.68 {drives the auxiliary buffer, series stack three times the width}
    nand3 MKK${k} pass${n} ck${n}_p bypass${k} kick${k}_n 1.26 0.84 {drives the bypass kick}
}

branch 1 ck1 cka
branch 2 ck2 ckb
