* en cuts cka 0.3 ns after it rises and gp1 moves 0.36 V down and back: its fall
* ends at 10.38 ns and its rise starts at 10.50 ns, 0.12 ns later
vvdd vdd 0 1.8
vvout vout 0 3.6
vck1 ck1 0 0
vcka cka 0 pwl(0 0 9.95n 0 10.05n 1.8 10.25n 1.8 10.35n 0)
vck2 ck2 0 0
vckb ckb 0 0
ven en 0 pwl(0 1.8 10.05n 1.8 10.15n 0)
vsv1 sv1 0 0
vsgp1 sgp1 0 pwl(0 0 10.2n 0 10.4n 0.36 10.48n 0.36 10.68n 0)
vsv2 sv2 0 0
vsgp2 sgp2 0 0
.tran 0.02n 100n 0 0.02n
.include drives.spice
.end
