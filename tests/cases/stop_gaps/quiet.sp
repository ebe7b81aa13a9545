* the clean case with en falling again at 350.5 ns, after the last edge, so that
* no pair of edges lies around the second fall
vvdd vdd 0 1.8
vvout vout 0 3.6
vck1 ck1 0 pwl(0 0 9.95n 0 10.05n 1.8 109.95n 1.8 110.05n 0)
vcka cka 0 pwl(0 0 9.95n 0 10.05n 1.8 109.95n 1.8 110.05n 0)
vck2 ck2 0 pwl(0 0 209.95n 0 210.05n 1.8 309.95n 1.8 310.05n 0)
vckb ckb 0 pwl(0 0 209.95n 0 210.05n 1.8 309.95n 1.8 310.05n 0)
ven en 0 pwl(0 1.8 10.45n 1.8 10.55n 0 100n 0 100.1n 1.8 350.45n 1.8 350.55n 0)
vsv1 sv1 0 pwl(0 0 12n 0 14n 1.8 118n 1.8 120n 0)
vsgp1 sgp1 0 pwl(0 0 17n 0 19n 1.8 112n 1.8 114n 0)
vsv2 sv2 0 pwl(0 0 212n 0 214n 1.8 320n 1.8 322n 0)
vsgp2 sgp2 0 pwl(0 0 219n 0 221n 1.8 312n 1.8 314n 0)
.tran 0.1n 400n 0 0.1n
.include drives.spice
.end
