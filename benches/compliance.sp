Bietra compliance: full scale as OUT swings from 0 V to VDD - 0.4 V
.include $ROOT/spice/bietra_core.spice
.include $ROOT/benches/include/core_bench.spice
.include $ROOT/benches/include/code_static.spice

* DUT
xdut VDD 0 IREF OUT T0 T1 T2 T3 T4 T5 T6 B16 L0 L1 L2 L3
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 CAL CRST CSTB CMPO bietra_core

* OUT SOURCE
vout OUT 0 0

.csparam supply = {vdd}

.control
set num_threads=1
alter vcode dc = 255
let out_top = supply - 0.4
dc vout 0 $&out_top 0.01
meas dc fs_max max i(vout)
meas dc fs_min min i(vout)
meas dc vcas_max max v(xdut.vcas)
meas dc vcas_min min v(xdut.vcas)
let fs_shift_lsb = (fs_max - fs_min) / (fs_max / 255)
let vcas_shift_mv = (vcas_max - vcas_min) * 1000
let fs_ua = fs_max * 1e6
echo "fs_shift_lsb = $&fs_shift_lsb"
echo "vcas_shift_mv = $&vcas_shift_mv"
echo "fs_ua = $&fs_ua"
.endc
.end
