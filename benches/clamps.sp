Bietra clamps: steps of excess current into CMP while a clamp holds it
.include $ROOT/spice/bietra_core.spice
.include $ROOT/benches/include/core_bench.spice
.include $ROOT/benches/include/code_static.spice

* DUT
xdut VDD 0 IREF OUT T0 T1 T2 T3 T4 T5 T6 B16 L0 L1 L2 L3
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 CAL CRST CSTB CMPO bietra_core

* NEXT STAGE
vout OUT load 0
xload load load 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1

* CALIBRATION LINES
* core_bench.spice ties CAL and CRST low through 1 kOhm. The control section
* opens those two resistors and these drivers take over. CAL is high from the
* start and CRST releases CMP at 1 us.
vcal drive_cal 0 {vdd}
r_cal_drive drive_cal CAL 1k
vcrst drive_crst 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
r_crst_drive drive_crst CRST 1k

* EXCESS CURRENT
* Bench mirrors on the core's supply, one sourcing into CMP for the upper
* clamp and one sinking from it for the lower clamp. At trim 32 the DAC and
* the reference sink nearly cancel, so the excess is the mirror's current,
* 16 uA at release, 8 uA from 1.5 us and 16 uA again from 2 us.
.param upper = 1
i_upper upper_gate 0 pwl(0 {16u * upper} 1.5u {16u * upper} 1.501u {8u * upper} 2u {8u * upper} 2.001u {16u * upper})
xupper_diode upper_gate upper_gate VDD VDD sg13_lv_pmos w=8u l=1u ng=2 m=1
xupper_out upper_drain upper_gate VDD VDD sg13_lv_pmos w=8u l=1u ng=2 m=1
v_upper upper_drain xdut.cmp 0
i_lower VDD lower_gate pwl(0 {16u * (1 - upper)} 1.5u {16u * (1 - upper)} 1.501u {8u * (1 - upper)} 2u {8u * (1 - upper)} 2.001u {16u * (1 - upper)})
xlower_diode lower_gate lower_gate 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1
xlower_out lower_drain lower_gate 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1
v_lower xdut.cmp lower_drain 0

.option klu

.control
set num_threads=1

* side 1 is the upper clamp (XMNCU), side 0 the lower one (XMPCL)
foreach side 1 0
  alterparam upper = $side
  reset
  alter r_cal resistance = 1e15
  alter r_crst resistance = 1e15
  alter vcode dc = 0
  save v(xdut.cmp) v(xdut.vcm) i(v_upper) i(v_lower)
  tran 0.5n 2.5u 0 1n

  * CMP against VCM in mV, positive towards the clamp. tools/clamp_steps.py
  * reads the levels, overshoot and ringing from these files.
  if $side = 1
    let offset = (v(xdut.cmp) - v(xdut.vcm)) * 1000
    let excess = i(v_upper) * 1e6
  else
    let offset = (v(xdut.vcm) - v(xdut.cmp)) * 1000
    let excess = i(v_lower) * 1e6
  end
  linearize offset excess
  if $side = 1
    wrdata clamp_upper.dat offset excess
  else
    wrdata clamp_lower.dat offset excess
  end
end
.endc
.end
