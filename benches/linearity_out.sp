Bietra linearity with OUT held at both ends of its compliance range
.include $ROOT/spice/bietra_core.spice
.include $ROOT/benches/include/core_bench.spice
.include $ROOT/benches/include/code_staircase.spice

* DUT
xdut VDD 0 IREF OUT T0 T1 T2 T3 T4 T5 T6 B16 L0 L1 L2 L3
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 CAL CRST CSTB CMPO bietra_core

* OUT HELD
.param out_top = {vdd - 0.4}
vout OUT 0 {out_top}

* KLU takes a third off each sweep against Sparse 1.3, with the same figures.
.option klu

.control
set num_threads=1
set wr_singlescale
save i(vout) i(viref)

* Staircase as in the linearity bench.
option trtol=300 chgtol=1e-12
tran 10u 2550u 0 10u
linearize i(vout) i(viref)
let code = time / 10u
setscale code
wrdata linearity_top.dat i(vout)
wrdata reference_top.dat i(viref)

alter vout dc = 0
tran 10u 2550u 0 10u
linearize i(vout) i(viref)
let code = time / 10u
setscale code
wrdata linearity_bottom.dat i(vout)
wrdata reference_bottom.dat i(viref)
.endc
.end
