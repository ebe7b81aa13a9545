* the clean case with en left out of the data file
vvdd vdd 0 1.8
vvout vout 0 3.6
vck1 ck1 0 pwl(0 0 9.95n 0 10.05n 1.8 109.95n 1.8 110.05n 0)
vcka cka 0 pwl(0 0 9.95n 0 10.05n 1.8 109.95n 1.8 110.05n 0)
vck2 ck2 0 pwl(0 0 209.95n 0 210.05n 1.8 309.95n 1.8 310.05n 0)
vckb ckb 0 pwl(0 0 209.95n 0 210.05n 1.8 309.95n 1.8 310.05n 0)
vsv1 sv1 0 pwl(0 0 12n 0 14n 1.8 118n 1.8 120n 0)
vsgp1 sgp1 0 pwl(0 0 17n 0 19n 1.8 112n 1.8 114n 0)
vsv2 sv2 0 pwl(0 0 212n 0 214n 1.8 320n 1.8 322n 0)
vsgp2 sgp2 0 pwl(0 0 219n 0 221n 1.8 312n 1.8 314n 0)
bv1 v1 0 v=v(vdd)+v(sv1)
bgp1 gp1 0 v=v(vout)-v(sgp1)
bv2 v2 0 v=v(vdd)+v(sv2)
bgp2 gp2 0 v=v(vout)-v(sgp2)
.tran 0.1n 400n 0 0.1n
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
set numdgt=7
wrdata stop_gaps.data v(vdd) v(vout) v(v1) v(gp1) v(v2) v(gp2) v(ck1) v(cka) v(ck2) v(ckb)
.endc
.end
