Bietra DC operating points at the carry codes, into the next stage
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/spice/bietra_core.spice
.include $ROOT/benches/include/core_bench.spice
.include $ROOT/benches/include/code_static.spice

* DUT
xdut VDD 0 IREF OUT T0 T1 T2 T3 T4 T5 T6 B16 L0 L1 L2 L3
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 CAL CRST CSTB CMPO bietra_core

* NEXT STAGE
vout OUT load 0
xload load load 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1

.option klu

.control
set num_threads=1
set numdgt=10
save i(vout) i(viref)
let current = 0

* Each point starts from nothing, as a lone operating point would. A failed
* point leaves no vectors after destroy, so its read stops the run.
foreach code 0 1 15 16 31 32 127 128 224 255
  alter vcode dc = $code
  destroy all
  op
  let const.current = i(vout)
  setplot const
  let dc_point_$code = current
  print dc_point_$code
end
.endc
.end
