* en cuts cka 1 ns after it rises and gp1 makes its full fall and rise, 0.7 ns
* apart at half its swing: 0.54 ns from the end of the fall to the start of the rise
vvdd vdd 0 1.8
vvout vout 0 3.6
vck1 ck1 0 0
vcka cka 0 pwl(0 0 9.95n 0 10.05n 1.8 10.95n 1.8 11.05n 0)
vck2 ck2 0 0
vckb ckb 0 0
ven en 0 pwl(0 1.8 10.45n 1.8 10.55n 0)
vsv1 sv1 0 0
vsgp1 sgp1 0 pwl(0 0 10.2n 0 10.4n 1.8 10.9n 1.8 11.1n 0)
vsv2 sv2 0 0
vsgp2 sgp2 0 0
.tran 0.02n 100n 0 0.02n
.include drives.spice
.end
