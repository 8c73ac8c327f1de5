Bietra trim search: the logic's search through the comparator, then full scale into the next stage
.include $ROOT/spice/bietra_core.spice
.include $ROOT/spice/bietra.spice
.include $ROOT/benches/include/reference.spice

* CLOCK AND RESET
* CAL rises on the first clock edge at 0.5 us and RST_N at 1.25 us, between
* two rising edges. The next two edges are taken by the reset synchroniser,
* and DONE rises on the 14th.
vclk drive_clk 0 pulse(0 {vdd} 0.5u 1n 1n 499n 1u)
r_clk drive_clk CLK 1k
c_clk CLK 0 20f
vrst drive_rst 0 pwl(0 0 1.25u 0 1.251u {vdd})
r_rst drive_rst RST_N 1k
c_rst RST_N 0 20f

* BUS
* Instance address 37. A write of code 255 during the search reaches the
* lines on the edge after DONE.
vhigh BUS_HIGH 0 {vdd}
r_a5 BUS_HIGH BUS_A5 1k
r_a4 0 BUS_A4 1k
r_a3 0 BUS_A3 1k
r_a2 BUS_HIGH BUS_A2 1k
r_a1 0 BUS_A1 1k
r_a0 BUS_HIGH BUS_A0 1k
r_id5 BUS_HIGH ID5 1k
r_id4 0 ID4 1k
r_id3 0 ID3 1k
r_id2 BUS_HIGH ID2 1k
r_id1 0 ID1 1k
r_id0 BUS_HIGH ID0 1k
r_d7 BUS_HIGH BUS_D7 1k
r_d6 BUS_HIGH BUS_D6 1k
r_d5 BUS_HIGH BUS_D5 1k
r_d4 BUS_HIGH BUS_D4 1k
r_d3 BUS_HIGH BUS_D3 1k
r_d2 BUS_HIGH BUS_D2 1k
r_d1 BUS_HIGH BUS_D1 1k
r_d0 BUS_HIGH BUS_D0 1k
vwe drive_we 0 pwl(0 0 6u 0 6.001u {vdd} 7u {vdd} 7.001u 0)
r_we drive_we BUS_WE 1k

* DUT AND NEXT STAGE
xdut VDD 0 IREF OUT CLK RST_N BUS_A0 BUS_A1 BUS_A2 BUS_A3 BUS_A4 BUS_A5
+ BUS_D0 BUS_D1 BUS_D2 BUS_D3 BUS_D4 BUS_D5 BUS_D6 BUS_D7 BUS_WE
+ ID0 ID1 ID2 ID3 ID4 ID5 DONE bietra
c_done DONE 0 20f
vout OUT load 0
xload load load 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1

* MID-TRIM FULL SCALE AT THE OPERATING POINT
* The logic's bridges sit at 0 V in the operating point, which is normal mode.
* Holding TRIM5 and every code line high there makes the first point the
* untrimmed full scale at t = 32 and code 255 of this very sample. The reset
* then takes the core into calibration before RST_N rises.
.ic v(xdut.trim5)={vdd} v(xdut.t0)={vdd} v(xdut.t1)={vdd} v(xdut.t2)={vdd}
+ v(xdut.t3)={vdd} v(xdut.t4)={vdd} v(xdut.t5)={vdd} v(xdut.t6)={vdd}
+ v(xdut.b16)={vdd} v(xdut.l3)={vdd} v(xdut.l2)={vdd} v(xdut.l1)={vdd} v(xdut.l0)={vdd}

.option klu

.csparam supply = {vdd}

.control
set num_threads=1
* The PSP devices report ids in their own frame after source-drain interchange,
* so each switch current is signed by its sdint (-1 when interchanged).
save v(CLK) v(RST_N) v(DONE) i(vout) i(viref) v(xdut.cstb) v(xdut.crst) v(xdut.cmpo)
+ v(xdut.trim0) v(xdut.trim1) v(xdut.trim2) v(xdut.trim3) v(xdut.trim4) v(xdut.trim5)
+ v(xdut.xcore.cmp) v(xdut.xcore.vcm)
+ @n.xdut.xcore.xcomparator.xmnrs.nsg13_lv_nmos[ids] @n.xdut.xcore.xcomparator.xmnrs.nsg13_lv_nmos[sdint]
+ @n.xdut.xcore.xcomparator.xmprs.nsg13_lv_pmos[ids] @n.xdut.xcore.xcomparator.xmprs.nsg13_lv_pmos[sdint]
* Steps of up to 50 ns where nothing switches, as in the system bench.
tran 2n 17u 0 50n
let half = supply / 2
meas tran t_reset when v(RST_N) = half rise = 1
let switch_current = @n.xdut.xcore.xcomparator.xmnrs.nsg13_lv_nmos[sdint] * @n.xdut.xcore.xcomparator.xmnrs.nsg13_lv_nmos[ids] - @n.xdut.xcore.xcomparator.xmprs.nsg13_lv_pmos[sdint] * @n.xdut.xcore.xcomparator.xmprs.nsg13_lv_pmos[ids]

* TRIALS
* Each trial's DAC excess is the reset switch current just before CRST falls,
* and its decision is CMPO just before the rising edge that samples it. The
* trim_restart bench compares the excess at release with the settled one.
let cmp_swing_mv = 0
let trial = 1
while trial <= 6
  meas tran t_release when v(xdut.crst) = half fall = $&trial td = t_reset
  meas tran t_strobe when v(xdut.cstb) = half rise = $&trial td = t_reset
  let t_settled = t_release - 5e-9
  let t_sample = t_strobe + 450e-9
  meas tran excess find switch_current at = t_settled
  meas tran decision find v(xdut.cmpo) at = t_sample
  meas tran cmp_peak max v(xdut.xcore.cmp) from = t_release to = t_strobe
  meas tran cmp_dip min v(xdut.xcore.cmp) from = t_release to = t_strobe
  meas tran vcm find v(xdut.xcore.vcm) at = t_strobe
  let trim = 0
  let weight = 1
  foreach line trim0 trim1 trim2 trim3 trim4 trim5
    meas tran level find v(xdut.$line) at = t_strobe
    let trim = trim + weight * (level gt half)
    let weight = weight * 2
  end
  let larger = decision gt half
  let swing_mv = max(cmp_peak - vcm, vcm - cmp_dip) * 1000
  echo "trial $&trial: trim $&trim switch_current $&excess A decision $&larger swing $&swing_mv mV"
  if swing_mv gt cmp_swing_mv
    let cmp_swing_mv = swing_mv
  end
  let trial = trial + 1
end

* SEARCH RESULT AND FULL SCALE
* DONE must rise by 15 us for the fixed windows below: the code reaches the
* lines a cycle later, and full scale settles within 1 us of that.
meas tran t_done when v(DONE) = half rise = 1
if t_done > 15e-6
  echo "error: DONE rose at $&t_done s, after the full-scale windows open"
  quit 1
end
let search_cycles = ceil((t_done - t_reset) / 1e-6 - 1e-3)
let trim_code = 0
let weight = 1
foreach line trim0 trim1 trim2 trim3 trim4 trim5
  meas tran level find v(xdut.$line) at = 16u
  let trim_code = trim_code + weight * (level gt half)
  let weight = weight * 2
end
meas tran full_scale avg i(vout) from = 16.5u to = 17u
meas tran reference avg i(viref) from = 16.5u to = 17u
let trimmed_fs_pct = (full_scale / (255 * reference / 32) - 1) * 100
echo "normal mode at trim $&trim_code: full_scale $&full_scale A, iref $&reference A"

* MID TRIM
let mid_scale = i(vout)[0]
let mid_reference = i(viref)[0]
let untrimmed_error_pct = (mid_scale / (255 * mid_reference / 32) - 1) * 100
echo "normal mode at trim 32: full_scale $&mid_scale A, iref $&mid_reference A"

echo "trimmed_fs_pct = $&trimmed_fs_pct"
echo "untrimmed_error_pct = $&untrimmed_error_pct"
echo "trim_code = $&trim_code"
echo "search_cycles = $&search_cycles"
echo "cmp_swing_mv = $&cmp_swing_mv"
.endc
.end
