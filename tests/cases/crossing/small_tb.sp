small block bench
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vs=1.8
.param vhigh={2*vs}
.temp 27

vdd vdd 0 {vs}
rload vdd 0 1k

.control
set num_threads=1
tran 1n 10n
.endc
.end
