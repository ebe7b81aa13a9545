* gp1 starts to fall 0.6 ns before v1's rise ends: least gap -0.6 ns
vvdd vdd 0 1.8
vvout vout 0 3.6
vck1 ck1 0 pwl(0 0 10n 0 10.1n 1.8 110n 1.8 110.1n 0)
vcka cka 0 pwl(0 0 10n 0 10.1n 1.8 110n 1.8 110.1n 0)
vck2 ck2 0 0
vckb ckb 0 0
vsv1 sv1 0 pwl(0 0 12n 0 14n 1.8 119n 1.8 121n 0)
vsgp1 sgp1 0 pwl(0 0 13n 0 15n 1.8 112n 1.8 114n 0)
vsv2 sv2 0 0
vsgp2 sgp2 0 0
.tran 0.1n 400n 0 0.1n
.include drives.spice
.end
