* gp1 falls to VDD and stays there while vout rises 0.3 V, then rises to vout and follows
* it up another 0.3 V; least gap 4.4 ns from the end of gp1's rise to the start of
* v1's fall, and 4.8 ns from the end of gp1's fall to the start of v2's rise
vvdd vdd 0 1.8
vvout vout 0 pwl(0 3.6 21n 3.6 51n 3.9 114n 3.9 144n 4.2)
vck1 ck1 0 pwl(0 0 10n 0 10.1n 1.8 110n 1.8 110.1n 0)
vcka cka 0 pwl(0 0 10n 0 10.1n 1.8 110n 1.8 110.1n 0)
vck2 ck2 0 pwl(0 0 20n 0 20.1n 1.8 120n 1.8 120.1n 0)
vckb ckb 0 pwl(0 0 20n 0 20.1n 1.8 120n 1.8 120.1n 0)
vsv1 sv1 0 pwl(0 0 12n 0 14n 1.8 118n 1.8 120n 0)
vsgp1 sgp1 0 pwl(0 0 19n 0 21n 1.8 51n 2.1 112n 2.1 114n 0)
vsv2 sv2 0 pwl(0 0 25.4n 0 27.4n 1.8 132n 1.8 134n 0)
vsgp2 sgp2 0 pwl(0 0 32n 0 34n 1.8 125n 1.8 127n 0)
.tran 0.1n 400n 0 0.1n
.include drives.spice
.end
