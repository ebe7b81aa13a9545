* v1 rises while VDD is steady, then follows VDD up 0.3 V; it falls and follows VDD
* back down. Least gap 3.4 ns after v1's rise, and 4.4 ns from v1's fall to v2's rise
vvdd vdd 0 pwl(0 1.8 14n 1.8 44n 2.1 120n 2.1 150n 1.8)
vvout vout 0 3.9
vck1 ck1 0 pwl(0 0 10n 0 10.1n 1.8 110n 1.8 110.1n 0)
vcka cka 0 pwl(0 0 10n 0 10.1n 1.8 110n 1.8 110.1n 0)
vck2 ck2 0 pwl(0 0 110n 0 110.1n 1.8)
vckb ckb 0 0
vsv1 sv1 0 pwl(0 0 12n 0 14n 1.8 118n 1.8 120n 0)
vsgp1 sgp1 0 pwl(0 0 17n 0 19n 1.8 111.6n 1.8 113.6n 0)
vsv2 sv2 0 pwl(0 0 124n 0 126n 1.8)
vsgp2 sgp2 0 0
.tran 0.1n 400n 0 0.1n
.include drives.spice
.end
