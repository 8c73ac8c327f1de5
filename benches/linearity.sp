Bietra linearity: all 256 codes at mid trim
.include $ROOT/spice/bietra_core.spice
.include $ROOT/benches/include/core_bench.spice
.include $ROOT/benches/include/code_staircase.spice

* DUT
xdut VDD 0 IREF OUT T0 T1 T2 T3 T4 T5 T6 B16 L0 L1 L2 L3
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 CAL CRST CSTB CMPO bietra_core

* NEXT STAGE
vout OUT load 0
xload load load 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1

* KLU takes a third off each sweep against Sparse 1.3, with the same figures.
.option klu

.control
set num_threads=1
set wr_singlescale
save i(vout) i(viref)

* The transient only carries the operating point from one code to the next.
* A code is read 5 us after its edge, where the steps have grown to microseconds
* and the solution is the DC one, so the edges need no truncation accuracy
* (trtol and chgtol loosened).
option trtol=300 chgtol=1e-12
tran 10u 2550u 0 10u
linearize i(vout) i(viref)
let code = time / 10u
setscale code
wrdata linearity.dat i(vout)
wrdata reference.dat i(viref)
.endc
.end
