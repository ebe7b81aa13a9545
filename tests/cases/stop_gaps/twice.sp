* the clean case with every time doubled: least gap 6.8 ns, en 1 ns after cka
vvdd vdd 0 1.8
vvout vout 0 3.6
vck1 ck1 0 pwl(0 0 19.9n 0 20.1n 1.8 219.9n 1.8 220.1n 0)
vcka cka 0 pwl(0 0 19.9n 0 20.1n 1.8 219.9n 1.8 220.1n 0)
vck2 ck2 0 pwl(0 0 419.9n 0 420.1n 1.8 619.9n 1.8 620.1n 0)
vckb ckb 0 pwl(0 0 419.9n 0 420.1n 1.8 619.9n 1.8 620.1n 0)
ven en 0 pwl(0 1.8 20.9n 1.8 21.1n 0)
vsv1 sv1 0 pwl(0 0 24n 0 28n 1.8 236n 1.8 240n 0)
vsgp1 sgp1 0 pwl(0 0 34n 0 38n 1.8 224n 1.8 228n 0)
vsv2 sv2 0 pwl(0 0 424n 0 428n 1.8 640n 1.8 644n 0)
vsgp2 sgp2 0 pwl(0 0 438n 0 442n 1.8 624n 1.8 628n 0)
.tran 0.2n 800n 0 0.2n
.include drives.spice
.end
