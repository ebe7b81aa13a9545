* cka falls and gp1 is kicked 0.2 V away from vout, floats there for 39 ns and then
* rises to vout from 150 to 180 ns, while v1 falls at 118 ns: least gap -59.1 ns from
* gp1's 90% point at 177.3 ns to v1's 10% point at 118.2 ns
vvdd vdd 0 1.8
vvout vout 0 3.6
vck1 ck1 0 pwl(0 0 10n 0 10.1n 1.8 110n 1.8 110.1n 0)
vcka cka 0 pwl(0 0 10n 0 10.1n 1.8 110n 1.8 110.1n 0)
vck2 ck2 0 0
vckb ckb 0 0
vsv1 sv1 0 pwl(0 0 12n 0 14n 1.8 118n 1.8 120n 0)
vsgp1 sgp1 0 pwl(0 0 17n 0 19n 1.8 110.5n 1.8 111n 2.0 150n 2.0 180n 0)
vsv2 sv2 0 0
vsgp2 sgp2 0 0
.tran 0.1n 400n 0 0.1n
.include drives.spice
.end
