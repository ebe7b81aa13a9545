* MP1 of lift_core alone, current into its drain above vout, with gp1 and vout at VDD as in the first strokes of soft start
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27

* same size and diffusion as MP1 in lift_core
vvout vout 0 1.8
vgp1 gp1 0 1.8
vv1 v1 0 1.8
xmp1 v1 gp1 vout vout sky130_fd_pr__pfet_01v8 L=0.15 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1

.control
set num_threads=1
dc vv1 1.8 2.45 0.01
let current_ua = -i(vv1) * 1e6
meas dc i35 find current_ua at=2.15
meas dc i40 find current_ua at=2.2
meas dc i50 find current_ua at=2.3
meas dc i60 find current_ua at=2.4
echo "current_035_ua = $&i35"
echo "current_040_ua = $&i40"
echo "current_050_ua = $&i50"
echo "current_060_ua = $&i60"
.endc
.end
