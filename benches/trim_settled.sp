Bietra trim search: settled excess at the trims that a search visited
.include $ROOT/spice/bietra_core.spice
.include $ROOT/benches/include/core_bench.spice
.include $ROOT/benches/include/code_static.spice
* Written by benches/trim_restart.py: the number of trims and each trim.
.include trims.spice

* DUT
* CAL and CRST high with every line low, as while a trial is applied.
xdut VDD 0 IREF OUT T0 T1 T2 T3 T4 T5 T6 B16 L0 L1 L2 L3
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 CAL CRST CSTB CMPO bietra_core
vcal drive_cal 0 {vdd}
r_cal_drive drive_cal CAL 1k
vcrst drive_crst 0 {vdd}
r_crst_drive drive_crst CRST 1k

* NEXT STAGE
vout OUT load 0
xload load load 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1

.option klu

.csparam supply = {vdd}

.control
set num_threads=1
alter r_cal resistance = 1e15
alter r_crst resistance = 1e15
save @n.xdut.xcomparator.xmnrs.nsg13_lv_nmos[ids] @n.xdut.xcomparator.xmnrs.nsg13_lv_nmos[sdint]
+ @n.xdut.xcomparator.xmprs.nsg13_lv_pmos[ids] @n.xdut.xcomparator.xmprs.nsg13_lv_pmos[sdint]

* OPERATING POINT AT EACH TRIM
* The reset switch current is the trial's excess once everything has settled,
* signed by sdint as in the transient deck.
let excess = 0
let k = 0
while k < settled
  let trim = settled_$&k
  let divisor = 1
  foreach source vtrim0 vtrim1 vtrim2 vtrim3 vtrim4 vtrim5
    let level = supply * (floor(trim / divisor) - 2 * floor(trim / (2 * divisor)))
    alter $source dc = $&level
    let divisor = divisor * 2
  end
  op
  let const.excess = @n.xdut.xcomparator.xmnrs.nsg13_lv_nmos[sdint] * @n.xdut.xcomparator.xmnrs.nsg13_lv_nmos[ids] - @n.xdut.xcomparator.xmprs.nsg13_lv_pmos[sdint] * @n.xdut.xcomparator.xmprs.nsg13_lv_pmos[ids]
  setplot const
  echo "settled trim $&trim excess $&excess"
  let k = k + 1
end
.endc
.end
