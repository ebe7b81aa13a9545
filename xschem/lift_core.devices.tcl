foreach p {VDD VSS vout} { pin iopin $p }
foreach p {up1_n down1 weak1_n up2_n down2 weak2_n cka_n ckb_n} { pin ipin $p }
foreach p {v1 v2 gp1 gp2 b1 b2} { pin opin $p }

note {MN1 to MN6 are deep n-well nmos: the body pin is the p-well, tied to VDD, and every deep n-well is tied to vout}
note {the p-well to deep n-well junction is reverse biased by vout - VDD and is left out, because the kit diode_pw2dn}
note {gets a series resistance near 1e-11 Ohm at these areas and its round-off spoils the supply current by tens of uA}

# flying and auxiliary capacitors
mim C1 v1 b1 30 30 22 {22 units of 30 x 30 um, 40 pF: 63 mV drop at 10 uA}
mim C2 v2 b2 30 30 22 {22 units of 30 x 30 um, 40 pF: 63 mV drop at 10 uA}
mim CA va bottom_a 22 22 1 {1 pF, 50 times the gate load on va}
mim CB vb bottom_b 22 22 1 {1 pF, 50 times the gate load on vb}

# precharge and transfer
nmos MN1 v1 v2 VDD VDD 8 0.15 2 {refills C1 within a slow start-up edge}
nmos MN2 v2 v1 VDD VDD 8 0.15 2 {refills C2 within a slow start-up edge}
pmos MP1 v1 gp1 vout vout 10 0.15 2 {about 500 Ohm from C1 to vout at the slow corner}
pmos MP2 v2 gp2 vout vout 10 0.15 2 {about 500 Ohm from C2 to vout at the slow corner}

# gate drive of MP1 and MP2
pmos_hvt MP5 vout va gp1 vout 2 0.15 1 {pulls gp1 to vout within 1 ns}
nmos MN5 gp1 va VDD VDD 2 0.15 1 {pulls gp1 to VDD within 1 ns}
pmos_hvt MP6 vout vb gp2 vout 2 0.15 1 {pulls gp2 to vout within 1 ns}
nmos MN6 gp2 vb VDD VDD 2 0.15 1 {pulls gp2 to VDD within 1 ns}
nmos MN3 va vb VDD VDD 0.84 0.15 1 {restores the small charge va loses}
nmos MN4 vb va VDD VDD 0.84 0.15 1 {restores the small charge vb loses}

# C1 and C2 buffers
pmos_hvt MPU1 VDD up1_n b1 VDD 25 0.15 5 {in series with MP1 while charge moves, 0.4 pF edge}
nmos MND1 b1 down1 VSS VSS 10 0.15 2 {carries the refill of C1, matches MPU1}
pmos_hvt MPW1 VDD weak1_n b1 VDD 0.42 2 1 {soft start, about 100 ns rise of b1}
pmos_hvt MPU2 VDD up2_n b2 VDD 25 0.15 5 {in series with MP2 while charge moves, 0.4 pF edge}
nmos MND2 b2 down2 VSS VSS 10 0.15 2 {carries the refill of C2, matches MPU2}
pmos_hvt MPW2 VDD weak2_n b2 VDD 0.42 2 1 {soft start, about 100 ns rise of b2}

# CA and CB buffers
pmos_hvt MPA VDD cka_n bottom_a VDD 2 0.15 1 {CA only sees the load of va}
nmos MNA bottom_a cka_n VSS VSS 1 0.15 1 {CA only sees the load of va}
pmos_hvt MPB VDD ckb_n bottom_b VDD 2 0.15 1 {CB only sees the load of vb}
nmos MNB bottom_b ckb_n VSS VSS 1 0.15 1 {CB only sees the load of vb}
