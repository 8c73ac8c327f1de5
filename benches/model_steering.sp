Bietra model parameters: full scale and the steering split against the OUT voltage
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
let out_top = supply - 0.4

* Code 255 puts every branch on OUT. Codes 32, 128 and 224 split the branches
* between OUT and the dump bus, whose follower rests on its floor while OUT is
* below it.
foreach code 255 32 128 224
  alter vcode dc = $code
  dc vout 0 $&out_top 0.02
  let point = 0
  while point < length(v(out))
    let voltage = v(out)[point]
    let current = i(vout)[point]
    let dump = v(xdut.dump)[point]
    echo "code $code vout $&voltage iout $&current vdump $&dump"
    let point = point + 1
  end
end
.endc
.end
