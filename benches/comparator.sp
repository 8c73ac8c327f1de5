Bietra comparator: trip point on the dump bus of the whole core in calibration
.include $ROOT/spice/bietra_core.spice
.include $ROOT/benches/include/core_bench.spice
.include $ROOT/benches/include/code_static.spice

* DUT
* CAL high with every line low puts the whole array on the dump bus and the
* dump bus on CMP, as in a trial of the trim search.
xdut VDD 0 IREF OUT T0 T1 T2 T3 T4 T5 T6 B16 L0 L1 L2 L3
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 CAL CRST CSTB CMPO bietra_core

* NEXT STAGE
vout OUT load 0
xload load load 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1

* CALIBRATION LINES
* core_bench.spice ties CAL, CRST and CSTB low through 1 kOhm. The control
* section opens those resistors, and these drivers take over through their own.
* CRST falls on a clock edge at 0.1 us, CSTB rises on the next falling edge and
* CMPO is read on the rising edge after it, as the logic does.
vcal drive_cal 0 0
r_cal_drive drive_cal CAL 1k
vcrst drive_crst 0 pwl(0 0 100n 0 101n 0)
r_crst_drive drive_crst CRST 1k
vcstb drive_cstb 0 pwl(0 0 600n 0 601n 0)
r_cstb_drive drive_cstb CSTB 1k

* PROBE
* A small test current into CMP from a PMOS mirror on its own supply, beside
* the array, moves the DAC side by less than a trim step.
vprobesupply PROBESUPPLY 0 {vdd}
iprobe PROBEGATE 0 0
xprobe_diode PROBEGATE PROBEGATE PROBESUPPLY PROBESUPPLY sg13_lv_pmos w=2u l=4u ng=1 m=1
xprobe_out PROBEOUT PROBEGATE PROBESUPPLY PROBESUPPLY sg13_lv_pmos w=2u l=4u ng=1 m=1
* ngspice names the core's inner nets xdut.NAME once it is flattened, so the probe
* reaches CMP without a test pin on the core.
vprobe PROBEOUT xdut.cmp 0

* CASCODE REPLICA
* One unit finger with the T0 cascode's gate, source and drain copied onto it
* gives the saturation voltage of a finger, which every branch shares at its
* current density.
e_rep_gate rep_gate 0 xdut.vcas 0 1
e_rep_source rep_source 0 xdut.x0 0 1
e_rep_drain rep_drain 0 xdut.xcells.drain_t0 0 1
e_rep_bulk rep_bulk 0 VDD 0 1
xrep rep_drain rep_gate rep_source rep_bulk sg13_lv_pmos w=6u l=1u ng=1 m=1

.option klu

.csparam supply = {vdd}

.control
set num_threads=1
alter r_cal resistance = 1e15
alter r_crst resistance = 1e15
alter r_cstb resistance = 1e15
alter vcal dc = $&supply
alter vcode dc = 0

* The PSP devices report ids in their own frame after source-drain interchange,
* so each switch current is signed by its sdint (-1 when interchanged).
save v(xdut.cmp) v(xdut.vcm) v(cmpo) i(vprobe) i(viref)
+ @n.xdut.xcomparator.xmnrs.nsg13_lv_nmos[ids] @n.xdut.xcomparator.xmnrs.nsg13_lv_nmos[sdint]
+ @n.xdut.xcomparator.xmprs.nsg13_lv_pmos[ids] @n.xdut.xcomparator.xmprs.nsg13_lv_pmos[sdint]
+ @n.xdut.xcomparator.xmcref.nsg13_lv_nmos[ids]
+ @n.xdut.xcomparator.xmncu.nsg13_lv_nmos[ids] @n.xdut.xcomparator.xmpcl.nsg13_lv_pmos[ids]
+ @n.xdut.xcomparator.xmcref.nsg13_lv_nmos[vds] @n.xdut.xcomparator.xmcref.nsg13_lv_nmos[vdss]
+ @n.xrep.nsg13_lv_pmos[vdss] v(xdut.vcas)
+ v(xdut.x0) v(xdut.x1) v(xdut.x2) v(xdut.x3) v(xdut.x4) v(xdut.x5) v(xdut.x6)
+ v(xdut.x7) v(xdut.x8) v(xdut.x9) v(xdut.x10) v(xdut.x11)
+ v(xdut.xcells.drain_t0) v(xdut.xcells.drain_t1) v(xdut.xcells.drain_t2) v(xdut.xcells.drain_t3)
+ v(xdut.xcells.drain_t4) v(xdut.xcells.drain_t5) v(xdut.xcells.drain_t6) v(xdut.xcells.drain_b16)
+ v(xdut.xcells.drain_l3) v(xdut.xcells.drain_l2) v(xdut.xcells.drain_l1) v(xdut.xcells.drain_l0)

let high = supply
let const_reset = vector(7)
let level = 0
let trim = 32
let switch_current = 0

* COARSE BALANCE
* A binary search over the trim on the reset switch current, with CMP held at
* VCM, finds the last trim below the reference sink. One step lower puts the
* DAC side 0.5 to 1 trim step under the sink, so the probe spans the trip.
let step = 32
while step >= 1
  let divisor = 1
  foreach source vtrim0 vtrim1 vtrim2 vtrim3 vtrim4 vtrim5
    let level = supply * (floor(trim / divisor) - 2 * floor(trim / (2 * divisor)))
    alter $source dc = $&level
    let divisor = divisor * 2
  end
  alter @vcrst[pwl] = [ 0 $&high 1u $&high ]
  op
  let const.switch_current = @n.xdut.xcomparator.xmnrs.nsg13_lv_nmos[sdint] * @n.xdut.xcomparator.xmnrs.nsg13_lv_nmos[ids] - @n.xdut.xcomparator.xmprs.nsg13_lv_pmos[sdint] * @n.xdut.xcomparator.xmprs.nsg13_lv_pmos[ids]
  setplot const
  if switch_current > 0
    let trim = trim - step
  end
  let step = step / 2
  if step >= 1
    let trim = trim + step
  end
end
let trim = trim - 1
if trim < 0
  echo "error: no trim code puts the DAC under the reference sink"
  quit 1
end
let divisor = 1
foreach source vtrim0 vtrim1 vtrim2 vtrim3 vtrim4 vtrim5
  let level = supply * (floor(trim / divisor) - 2 * floor(trim / (2 * divisor)))
  alter $source dc = $&level
  let divisor = divisor * 2
end
echo "balance trim $&trim"

* BALANCE AT VCM
* The DAC current into CMP and the reference sink, with CMP reset to VCM. The
* drawn cells' devices carry no names that a probe could reach, so the DAC
* current is the sum of what leaves CMP: the sink, the clamps' net current and
* the reset switch. The trip point is judged against DAC less sink, so the
* clamps' net current and every other error of the comparator count in it.
let dac = 0
let sink = 0
let clamp_net = 0
let clamp_sum = 0
let vcm_level = 0
let reference = 0
let sink_margins = vector(3)
let cascode_margins = vector(3)
op
let const.sink = @n.xdut.xcomparator.xmcref.nsg13_lv_nmos[ids]
let const.clamp_net = @n.xdut.xcomparator.xmncu.nsg13_lv_nmos[ids] - @n.xdut.xcomparator.xmpcl.nsg13_lv_pmos[ids]
let const.clamp_sum = abs(@n.xdut.xcomparator.xmncu.nsg13_lv_nmos[ids]) + abs(@n.xdut.xcomparator.xmpcl.nsg13_lv_pmos[ids])
let const.vcm_level = v(xdut.vcm)
let const.reference = i(viref)

* SATURATION AT VCM
* VDS - VDSAT of the reference sink's cascode and of the lowest of the twelve
* cascodes that reach CMP. PSP reports both in its own frame, positive.
let const.sink_margins[0] = @n.xdut.xcomparator.xmcref.nsg13_lv_nmos[vds] - @n.xdut.xcomparator.xmcref.nsg13_lv_nmos[vdss]
let lowest = 1
let index = 0
foreach branch t0 t1 t2 t3 t4 t5 t6 b16 l3 l2 l1 l0
  let margin = v(xdut.x$&index) - v(xdut.xcells.drain_$branch) - @n.xrep.nsg13_lv_pmos[vdss]
  if margin < lowest
    let lowest = margin
  end
  let index = index + 1
end
let const.cascode_margins[0] = lowest
setplot const
let const.switch_current = @n.xdut.xcomparator.xmnrs.nsg13_lv_nmos[sdint] * @n.xdut.xcomparator.xmnrs.nsg13_lv_nmos[ids] - @n.xdut.xcomparator.xmprs.nsg13_lv_pmos[sdint] * @n.xdut.xcomparator.xmprs.nsg13_lv_pmos[ids]
setplot const
let const.dac = const.sink + const.clamp_net + const.switch_current
echo "dac $&dac A, sink $&sink A, clamp net $&clamp_net A, clamp sum $&clamp_sum A, reset switch $&switch_current A"

* BISECTION OVER THE PROBE
* pass 0: nominal, 9 steps over 0 to 2 uA; passes 1 and 2: +10 and -10 mV on
* latch input XMPI1, 7 steps over 0.5 uA about the nominal trip. Every pass
* ends within 4 nA, and a trip at either end of its range fails the run.
let trip = vector(3)
let nominal = 0
let decision = 0
let pass = 0
alter @vcrst[pwl] = [ 0 $&high 100n $&high 101n 0 ]
alter @vcstb[pwl] = [ 0 0 600n 0 601n $&high ]
while pass < 3
  if pass = 1
    alter @n.xdut.xcomparator.xmpi1.nsg13_lv_pmos[delvto] = 0.01
  end
  if pass = 2
    alter @n.xdut.xcomparator.xmpi1.nsg13_lv_pmos[delvto] = -0.01
  end
  if pass = 0
    let low = 0
    let high_probe = 2e-6
    let steps = 9
  else
    let low = const.nominal - 0.25e-6
    let high_probe = const.nominal + 0.25e-6
    let steps = 7
  end
  let range_low = low
  let range_high = high_probe
  let step = 0
  while step < steps
    let middle = (low + high_probe) / 2
    alter iprobe dc = $&middle
    tran 2n 1.1u
    meas tran decided find v(cmpo) at=1.1u
    let const.decision = decided
    setplot const
    if decision > supply / 2
      let high_probe = middle
    else
      let low = middle
    end
    let step = step + 1
  end
  if low = range_low | high_probe = range_high
    echo "error: the trip point lies outside the probe's range in pass $&pass"
    quit 1
  end
  let const.level = (low + high_probe) / 2
  if pass = 0
    let const.nominal = const.level
  end
  alter iprobe dc = $&level
  alter @vcrst[pwl] = [ 0 $&high 1u $&high ]
  op
  let const.trip[pass] = const.dac + i(vprobe) - const.sink
  setplot const
  alter @vcrst[pwl] = [ 0 $&high 100n $&high 101n 0 ]
  let pass = pass + 1
end
alter @n.xdut.xcomparator.xmpi1.nsg13_lv_pmos[delvto] = 0

* EXCURSIONS
* Trims 0 and 63 put the DAC about 16 uA under and over the sink. Steps of
* 1 ns follow the clamps as they catch CMP after the release. The saturation
* margins are the lowest over the whole run, from the reset level to the
* clamped one.
let swing = vector(2)
let excess = vector(2)
let peak = 0
alter iprobe dc = 0
foreach end_trim 0 63
  let level_low = 0
  let level_high = supply
  if $end_trim = 0
    let level_set = level_low
  else
    let level_set = level_high
  end
  foreach source vtrim0 vtrim1 vtrim2 vtrim3 vtrim4 vtrim5
    alter $source dc = $&level_set
  end
  alter @vcrst[pwl] = [ 0 $&high 1u $&high ]
  op
  let const.peak = @n.xdut.xcomparator.xmnrs.nsg13_lv_nmos[sdint] * @n.xdut.xcomparator.xmnrs.nsg13_lv_nmos[ids] - @n.xdut.xcomparator.xmprs.nsg13_lv_pmos[sdint] * @n.xdut.xcomparator.xmprs.nsg13_lv_pmos[ids]
  setplot const
  alter @vcrst[pwl] = [ 0 $&high 100n $&high 101n 0 ]
  tran 1n 1.1u 0 1n
  let deviation = v(xdut.cmp) - v(xdut.vcm)
  let sink_margin = @n.xdut.xcomparator.xmcref.nsg13_lv_nmos[vds] - @n.xdut.xcomparator.xmcref.nsg13_lv_nmos[vdss]
  let sink_low = vecmin(sink_margin)
  let cascode_low = 1
  let index = 0
  foreach branch t0 t1 t2 t3 t4 t5 t6 b16 l3 l2 l1 l0
    let margin = vecmin(v(xdut.x$&index) - v(xdut.xcells.drain_$branch) - @n.xrep.nsg13_lv_pmos[vdss])
    if margin < cascode_low
      let cascode_low = margin
    end
    let index = index + 1
  end
  if $end_trim = 0
    meas tran extreme min deviation from = 100n to = 1.1u
    let const.swing[0] = -extreme
    let const.excess[0] = const.peak
    let const.sink_margins[1] = sink_low
    let const.cascode_margins[1] = cascode_low
  else
    meas tran extreme max deviation from = 100n to = 1.1u
    let const.swing[1] = extreme
    let const.excess[1] = const.peak
    let const.sink_margins[2] = sink_low
    let const.cascode_margins[2] = cascode_low
  end
  setplot const
end

let trip_na = trip[0] * 1e9
let trip_offset_na = trip[1] * 1e9
let trip_offset_negative_na = trip[2] * 1e9
let ref_error_pct = (sink / (reference * 255 / 32) - 1) * 100
let clamp_net_na = clamp_net * 1e9
let clamp_leak_na = clamp_sum * 1e9
let vcm_v = vcm_level
let cmp_low_mv = swing[0] * 1000
let cmp_high_mv = swing[1] * 1000
let excess_low_ua = excess[0] * 1e6
let excess_high_ua = excess[1] * 1e6
let sink_margin_mv = vecmin(sink_margins) * 1000
let cascode_margin_mv = vecmin(cascode_margins) * 1000
let sink_vcm_mv = sink_margins[0] * 1000
let sink_low_mv = sink_margins[1] * 1000
let sink_high_mv = sink_margins[2] * 1000
let cascode_vcm_mv = cascode_margins[0] * 1000
let cascode_low_mv = cascode_margins[1] * 1000
let cascode_high_mv = cascode_margins[2] * 1000
echo "sink margin at VCM, trim 0 and trim 63: $&sink_vcm_mv $&sink_low_mv $&sink_high_mv mV"
echo "cascode margin at VCM, trim 0 and trim 63: $&cascode_vcm_mv $&cascode_low_mv $&cascode_high_mv mV"
echo "vcm_v = $&vcm_v"
echo "ref_error_pct = $&ref_error_pct"
echo "clamp_net_na = $&clamp_net_na"
echo "clamp_leak_na = $&clamp_leak_na"
echo "trip_na = $&trip_na"
echo "trip_offset_na = $&trip_offset_na"
echo "trip_offset_na = $&trip_offset_negative_na"
echo "excess_low_ua = $&excess_low_ua"
echo "cmp_low_mv = $&cmp_low_mv"
echo "excess_high_ua = $&excess_high_ua"
echo "cmp_high_mv = $&cmp_high_mv"
echo "saturation_margin_mv = $&sink_margin_mv"
echo "saturation_margin_mv = $&cascode_margin_mv"
.endc
.end
