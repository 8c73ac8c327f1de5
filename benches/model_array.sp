Bietra model parameters: the current of each branch alone, OUT at the top of its range
.include $ROOT/spice/bietra_core.spice
.include $ROOT/benches/include/core_bench.spice

* DUT
xdut VDD 0 IREF OUT T0 T1 T2 T3 T4 T5 T6 B16 L0 L1 L2 L3
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 CAL CRST CSTB CMPO bietra_core

* OUT SOURCE
* At the top of the range the dump follower tracks OUT, so every cascode sees
* the same drain whichever way it is steered.
vout OUT 0 {vdd - 0.4}

* LINE STATES
* Fourteen states of 10 us, each read 1 us before its end: every line low, then
* L0, L1, L2, L3, B16 and T0 to T6 each alone, then every line high (code 255).
.param high = {vdd}
v_l0 drive_l0 0 pwl(0 0 10u 0 10.001u {high} 20u {high} 20.001u 0 130u 0 130.001u {high} 140u {high})
v_l1 drive_l1 0 pwl(0 0 20u 0 20.001u {high} 30u {high} 30.001u 0 130u 0 130.001u {high} 140u {high})
v_l2 drive_l2 0 pwl(0 0 30u 0 30.001u {high} 40u {high} 40.001u 0 130u 0 130.001u {high} 140u {high})
v_l3 drive_l3 0 pwl(0 0 40u 0 40.001u {high} 50u {high} 50.001u 0 130u 0 130.001u {high} 140u {high})
v_b16 drive_b16 0 pwl(0 0 50u 0 50.001u {high} 60u {high} 60.001u 0 130u 0 130.001u {high} 140u {high})
v_t0 drive_t0 0 pwl(0 0 60u 0 60.001u {high} 70u {high} 70.001u 0 130u 0 130.001u {high} 140u {high})
v_t1 drive_t1 0 pwl(0 0 70u 0 70.001u {high} 80u {high} 80.001u 0 130u 0 130.001u {high} 140u {high})
v_t2 drive_t2 0 pwl(0 0 80u 0 80.001u {high} 90u {high} 90.001u 0 130u 0 130.001u {high} 140u {high})
v_t3 drive_t3 0 pwl(0 0 90u 0 90.001u {high} 100u {high} 100.001u 0 130u 0 130.001u {high} 140u {high})
v_t4 drive_t4 0 pwl(0 0 100u 0 100.001u {high} 110u {high} 110.001u 0 130u 0 130.001u {high} 140u {high})
v_t5 drive_t5 0 pwl(0 0 110u 0 110.001u {high} 120u {high} 120.001u 0 130u 0 130.001u {high} 140u {high})
v_t6 drive_t6 0 pwl(0 0 120u 0 120.001u {high} 140u {high})

.option klu

.control
set num_threads=1
save i(vout) v(OUT) v(xdut.dump) i(viref)
option trtol=300 chgtol=1e-12
tran 0.5u 140u 0 0.5u
linearize i(vout) v(OUT) v(xdut.dump) i(viref)

let state = 0
while state < 14
  let index = 20 * state + 18
  let current = i(vout)[index]
  let voltage = v(OUT)[index]
  let dump = v(xdut.dump)[index]
  let reference = i(viref)[index]
  echo "state $&state iout $&current vout $&voltage vdump $&dump iref $&reference"
  let state = state + 1
end
.endc
.end
