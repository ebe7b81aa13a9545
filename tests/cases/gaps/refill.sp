* v1 falls 0.25 V with ck1 from 50 mV above VDD, rests, and is refilled to VDD: least gap 7.4 ns to v2's rise
vvdd vdd 0 1.8
vvout vout 0 3.6
vck1 ck1 0 pwl(0 0 10n 0 10.1n 1.8 110n 1.8 110.1n 0)
vcka cka 0 0
vck2 ck2 0 pwl(0 0 120n 0 120.1n 1.8 200n 1.8 200.1n 0)
vckb ckb 0 0
vsv1 sv1 0 pwl(0 0 12n 0 14n 0.3 30n 0.3 60n 0.05 112n 0.05 114n -0.2 134n -0.2 174n 0)
vsgp1 sgp1 0 0
vsv2 sv2 0 pwl(0 0 121n 0 123n 0.3 300n 0.3)
vsgp2 sgp2 0 0
.tran 0.1n 300n 0 0.1n
.include drives.spice
.end
