* gp1 rests at VDD and rises to vout when cka rises, against its phase: no edge
vvdd vdd 0 1.8
vvout vout 0 3.6
vck1 ck1 0 0
vcka cka 0 pwl(0 0 9.95n 0 10.05n 1.8)
vck2 ck2 0 0
vckb ckb 0 0
ven en 0 pwl(0 1.8 10.45n 1.8 10.55n 0)
vsv1 sv1 0 0
vsgp1 sgp1 0 pwl(0 1.8 12n 1.8 14n 0)
vsv2 sv2 0 0
vsgp2 sgp2 0 0
.tran 0.1n 200n 0 0.1n
.include drives.spice
.end
