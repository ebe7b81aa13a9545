* v1 falls with ck1 to 0.29 V below VDD and is refilled to VDD in 4 ns, and is later
* discharged to 0 V with ck1 low: one rise and one fall of v1, and 5.4 ns from the
* end of the fall to the start of v2's rise
vvdd vdd 0 1.8
vvout vout 0 3.6
vck1 ck1 0 pwl(0 0 9.95n 0 10.05n 1.8 109.95n 1.8 110.05n 0)
vcka cka 0 pwl(0 0 9.95n 0 10.05n 1.8 109.95n 1.8 110.05n 0)
vck2 ck2 0 pwl(0 0 121.95n 0 122.05n 1.8)
vckb ckb 0 0
ven en 0 pwl(0 1.8 110.45n 1.8 110.55n 0)
vsv1 sv1 0 pwl(0 0 12n 0 14n 1.8 118n 1.8 120n -0.29 124n 0 250n 0 260n -1.8)
vsgp1 sgp1 0 0
vsv2 sv2 0 pwl(0 0 125n 0 127n 1.8)
vsgp2 sgp2 0 0
.tran 0.1n 300n 0 0.1n
.include drives.spice
.end
