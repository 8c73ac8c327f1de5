Bietra trim search: binary search on the comparator node, then full scale into the next stage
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

* CALIBRATION LINES
* core_bench.spice ties CAL and CRST low through 1 kOhm. The control section
* opens those two resistors, and these drivers take over through their own 1 kOhm.
vcal drive_cal 0 0
r_cal_drive drive_cal CAL 1k
vcrst drive_crst 0 0
r_crst_drive drive_crst CRST 1k

* KLU halves the time of each operating point against Sparse 1.3 here.
.option klu

.csparam supply = {vdd}

.control
set num_threads=1
alter r_cal resistance = 1e15
alter r_crst resistance = 1e15

* The PSP devices report ids in their own frame after source-drain interchange,
* so each switch current is signed by its sdint (-1 when interchanged).
save v(xdut.cmp) v(xdut.vcm) i(vout) i(viref)
+ @n.xdut.xcomparator.xmnrs.nsg13_lv_nmos[ids] @n.xdut.xcomparator.xmnrs.nsg13_lv_nmos[sdint]
+ @n.xdut.xcomparator.xmprs.nsg13_lv_pmos[ids] @n.xdut.xcomparator.xmprs.nsg13_lv_pmos[sdint]

* CALIBRATION MODE
alter vcal dc = $&supply
alter vcrst dc = $&supply
alter vcode dc = 0

* SEARCH
* A failed operating point leaves no vectors after destroy, so a read of it fails
* and the driver script rejects the run.
let trim = 32
let step = 32
let switch_current = 0
let cmp_offset = 0
while step >= 1
  let divisor = 1
  foreach source vtrim0 vtrim1 vtrim2 vtrim3 vtrim4 vtrim5
    let level = supply * (floor(trim / divisor) - 2 * floor(trim / (2 * divisor)))
    alter $source dc = $&level
    let divisor = divisor * 2
  end
  destroy all
  op
  let const.switch_current = @n.xdut.xcomparator.xmnrs.nsg13_lv_nmos[sdint] * @n.xdut.xcomparator.xmnrs.nsg13_lv_nmos[ids] - @n.xdut.xcomparator.xmprs.nsg13_lv_pmos[sdint] * @n.xdut.xcomparator.xmprs.nsg13_lv_pmos[ids]
  let const.cmp_offset = v(xdut.cmp) - v(xdut.vcm)
  setplot const
  echo "trial $&trim: switch_current $&switch_current A, cmp_offset $&cmp_offset V"
  if switch_current > 0
    let trim = trim - step
  end
  let step = step / 2
  if step >= 1
    let trim = trim + step
  end
end
let trim_code = trim

* NORMAL MODE AT CODE 255
alter vcal dc = 0
alter vcrst dc = 0
alter vcode dc = 255
let full_scale = vector(2)
let reference = vector(2)
let current = 0
let iref = 0
let pass = 0
while pass < 2
  if pass = 1
    let trim = 32
  end
  let divisor = 1
  foreach source vtrim0 vtrim1 vtrim2 vtrim3 vtrim4 vtrim5
    let level = supply * (floor(trim / divisor) - 2 * floor(trim / (2 * divisor)))
    alter $source dc = $&level
    let divisor = divisor * 2
  end
  destroy all
  op
  let const.current = i(vout)
  let const.iref = i(viref)
  setplot const
  echo "normal mode at trim $&trim: full_scale $&current A, iref $&iref A"
  let full_scale[pass] = current
  let reference[pass] = iref
  let pass = pass + 1
end

let trimmed_fs_pct = (full_scale[0] / (255 * reference[0] / 32) - 1) * 100
let untrimmed_error_pct = (full_scale[1] / (255 * reference[1] / 32) - 1) * 100
echo "trimmed_fs_pct = $&trimmed_fs_pct"
echo "untrimmed_error_pct = $&untrimmed_error_pct"
echo "trim_code = $&trim_code"
.endc
.end
