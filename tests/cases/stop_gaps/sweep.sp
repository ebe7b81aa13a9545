* five cycles of ck1 and cka with en falling 0.2, 0.7, 1.2, 1.9 and 2.2 ns after
* each rise of cka, and a least gap of 3.4 ns in each cycle
vvdd vdd 0 1.8
vvout vout 0 3.6
vck1 ck1 0 pwl(0 0 9.95n 0 10.05n 1.8 49.95n 1.8 50.05n 0 109.95n 0 110.05n 1.8 149.95n 1.8
+ 150.05n 0 209.95n 0 210.05n 1.8 249.95n 1.8 250.05n 0 309.95n 0 310.05n 1.8 349.95n 1.8
+ 350.05n 0 409.95n 0 410.05n 1.8 449.95n 1.8 450.05n 0)
vcka cka 0 pwl(0 0 9.95n 0 10.05n 1.8 49.95n 1.8 50.05n 0 109.95n 0 110.05n 1.8 149.95n 1.8
+ 150.05n 0 209.95n 0 210.05n 1.8 249.95n 1.8 250.05n 0 309.95n 0 310.05n 1.8 349.95n 1.8
+ 350.05n 0 409.95n 0 410.05n 1.8 449.95n 1.8 450.05n 0)
vck2 ck2 0 0
vckb ckb 0 0
ven en 0 pwl(0 1.8 10.15n 1.8 10.25n 0 80n 0 80.1n 1.8 110.65n 1.8 110.75n 0 180n 0
+ 180.1n 1.8 211.15n 1.8 211.25n 0 280n 0 280.1n 1.8 311.85n 1.8 311.95n 0 380n 0
+ 380.1n 1.8 412.15n 1.8 412.25n 0 480n 0 480.1n 1.8)
vsv1 sv1 0 pwl(0 0 12n 0 14n 1.8 58n 1.8 60n 0 112n 0 114n 1.8 158n 1.8
+ 160n 0 212n 0 214n 1.8 258n 1.8 260n 0 312n 0 314n 1.8 358n 1.8
+ 360n 0 412n 0 414n 1.8 458n 1.8 460n 0)
vsgp1 sgp1 0 pwl(0 0 17n 0 19n 1.8 52n 1.8 54n 0 117n 0 119n 1.8 152n 1.8
+ 154n 0 217n 0 219n 1.8 252n 1.8 254n 0 317n 0 319n 1.8 352n 1.8
+ 354n 0 417n 0 419n 1.8 452n 1.8 454n 0)
vsv2 sv2 0 0
vsgp2 sgp2 0 0
.tran 0.1n 500n 0 0.1n
.include drives.spice
.end
