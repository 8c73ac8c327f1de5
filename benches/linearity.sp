Bietra linearity: DC sweep of all 256 codes at mid trim
.include $ROOT/spice/bietra_core.spice
.include $ROOT/benches/include/core_bench.spice

* DUT
xdut VDD 0 IREF OUT T0 T1 T2 T3 T4 T5 T6 B16 L0 L1 L2 L3
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 CAL CRST CSTB CMPO bietra_core

* NEXT STAGE
vout OUT load 0
xload load load 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1

.control
set num_threads=1
set wr_singlescale
dc vcode 0 255 1
wrdata linearity.dat i(vout)
wrdata reference.dat i(viref)
.endc
.end
