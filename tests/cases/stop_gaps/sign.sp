* gp1 falls from vout to VDD when cka rises and rises back when cka falls: read
* against vout with sign -1, both moves are edges
vvdd vdd 0 1.8
vvout vout 0 3.6
vck1 ck1 0 0
vcka cka 0 pwl(0 0 9.95n 0 10.05n 1.8 109.95n 1.8 110.05n 0)
vck2 ck2 0 0
vckb ckb 0 0
ven en 0 pwl(0 1.8 110.45n 1.8 110.55n 0)
vsv1 sv1 0 0
vsgp1 sgp1 0 pwl(0 0 12n 0 14n 1.8 112n 1.8 114n 0)
vsv2 sv2 0 0
vsgp2 sgp2 0 0
.tran 0.1n 200n 0 0.1n
.include drives.spice
.end
