* v1 droops 0.1 V over 200 ns and then falls in 2 ns with ck1: the fall starts at
* 1.7 V at 220 ns, its 10% point is at 220.2 ns, and it starts 4.4 ns after gp1's rise
vvdd vdd 0 1.8
vvout vout 0 3.6
vck1 ck1 0 pwl(0 0 9.95n 0 10.05n 1.8 217.95n 1.8 218.05n 0)
vcka cka 0 pwl(0 0 9.95n 0 10.05n 1.8 211.95n 1.8 212.05n 0)
vck2 ck2 0 0
vckb ckb 0 0
ven en 0 pwl(0 1.8 212.45n 1.8 212.55n 0)
vsv1 sv1 0 pwl(0 0 12n 0 14n 1.8 20n 1.8 220n 1.7 222n 0)
vsgp1 sgp1 0 pwl(0 0 17n 0 19n 1.8 214n 1.8 216n 0)
vsv2 sv2 0 0
vsgp2 sgp2 0 0
.tran 0.1n 300n 0 0.1n
.include drives.spice
.end
