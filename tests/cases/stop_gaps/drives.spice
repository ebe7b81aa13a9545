* each drive node is its rail plus or minus a difference that the case sets
bv1 v1 0 v=v(vdd)+v(sv1)
bgp1 gp1 0 v=v(vout)-v(sgp1)
bv2 v2 0 v=v(vdd)+v(sv2)
bgp2 gp2 0 v=v(vout)-v(sgp2)
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
set numdgt=7
wrdata stop_gaps.data v(vdd) v(vout) v(v1) v(gp1) v(v2) v(gp2) v(ck1) v(cka) v(ck2) v(ckb) v(en)
.endc
