Bietra trim search restarted by a short reset while the IP runs
.include $ROOT/spice/bietra_core.spice
.include $ROOT/spice/bietra.spice
.include $ROOT/benches/include/reference.spice

* CLOCK AND RESET
* CAL rises on the first clock edge at 0.5 us, and RST_N is released at
* 1.25 us, between two rising edges. After the first search RST_N is low for
* one clock period from 17.25 us, 2.75 us after DONE, and the second search
* starts with the core just back from normal mode at code 255.
vclk drive_clk 0 pulse(0 {vdd} 0.5u 1n 1n 499n 1u)
r_clk drive_clk CLK 1k
c_clk CLK 0 20f
vrst drive_rst 0 pwl(0 0 1.25u 0 1.251u {vdd} 17.25u {vdd} 17.251u 0 18.25u 0 18.251u {vdd})
r_rst drive_rst RST_N 1k
c_rst RST_N 0 20f

* BUS
* Instance address 37. Code 255 is written during each search.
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
vwe drive_we 0 pwl(0 0 6u 0 6.001u {vdd} 7u {vdd} 7.001u 0 23u 0 23.001u {vdd} 24u {vdd} 24.001u 0)
r_we drive_we BUS_WE 1k

* DUT AND NEXT STAGE
xdut VDD 0 IREF OUT CLK RST_N BUS_A0 BUS_A1 BUS_A2 BUS_A3 BUS_A4 BUS_A5
+ BUS_D0 BUS_D1 BUS_D2 BUS_D3 BUS_D4 BUS_D5 BUS_D6 BUS_D7 BUS_WE
+ ID0 ID1 ID2 ID3 ID4 ID5 DONE bietra
c_done DONE 0 20f
vout OUT load 0
xload load load 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1

.option klu

.csparam supply = {vdd}

.control
set num_threads=1
* The PSP devices report ids in their own frame after source-drain interchange,
* so each switch current is signed by its sdint (-1 when interchanged).
save v(CLK) v(RST_N) v(DONE) i(vout) i(viref) v(xdut.cal) v(xdut.cstb) v(xdut.crst) v(xdut.cmpo)
+ v(xdut.trim0) v(xdut.trim1) v(xdut.trim2) v(xdut.trim3) v(xdut.trim4) v(xdut.trim5)
+ @n.xdut.xcore.xcomparator.xmnrs.nsg13_lv_nmos[ids] @n.xdut.xcore.xcomparator.xmnrs.nsg13_lv_nmos[sdint]
+ @n.xdut.xcore.xcomparator.xmprs.nsg13_lv_pmos[ids] @n.xdut.xcore.xcomparator.xmprs.nsg13_lv_pmos[sdint]
tran 2n 34u 0 50n
let half = supply / 2
let switch_current = @n.xdut.xcore.xcomparator.xmnrs.nsg13_lv_nmos[sdint] * @n.xdut.xcore.xcomparator.xmnrs.nsg13_lv_nmos[ids] - @n.xdut.xcore.xcomparator.xmprs.nsg13_lv_pmos[sdint] * @n.xdut.xcore.xcomparator.xmprs.nsg13_lv_pmos[ids]

* SEARCHES
* DONE must rise on the edges at 14.5 us and 31.5 us for the fixed windows.
meas tran t_cal_first when v(xdut.cal) = half rise = 1
meas tran t_cal_second when v(xdut.cal) = half rise = 2
meas tran t_done_first when v(DONE) = half rise = 1
meas tran t_done_second when v(DONE) = half rise = 2
if abs(t_done_first - 14.5e-6) > 0.1e-6 | abs(t_done_second - 31.5e-6) > 0.1e-6
  echo "error: DONE rose at $&t_done_first s and $&t_done_second s, not on the edges at 14.5 us and 31.5 us"
  quit 1
end

* TRIALS
* Trials 1 to 6 belong to the first search and 7 to 12 to the second. Each
* trial's excess is the reset switch current just before CRST falls, and its
* decision is CMPO just before the rising edge that samples it.
let trial = 1
while trial <= 12
  meas tran t_release when v(xdut.crst) = half fall = $&trial
  meas tran t_strobe when v(xdut.cstb) = half rise = $&trial
  let t_settled = t_release - 5e-9
  let t_sample = t_strobe + 450e-9
  meas tran excess find switch_current at = t_settled
  meas tran decision find v(xdut.cmpo) at = t_sample
  let trim = 0
  let weight = 1
  foreach line trim0 trim1 trim2 trim3 trim4 trim5
    meas tran level find v(xdut.$line) at = t_strobe
    let trim = trim + weight * (level gt half)
    let weight = weight * 2
  end
  if trial <= 6
    let since_cal = t_release - t_cal_first
  else
    let since_cal = t_release - t_cal_second
  end
  let larger = decision gt half
  echo "trial $&trial: trim $&trim excess $&excess decision $&larger since_cal $&since_cal"
  let trial = trial + 1
end

* FULL SCALE AFTER EACH SEARCH
* The code reaches the lines an edge after DONE; read 1 to 1.5 us later.
let trim_first = 0
let trim_second = 0
let weight = 1
foreach line trim0 trim1 trim2 trim3 trim4 trim5
  meas tran level find v(xdut.$line) at = 16u
  let trim_first = trim_first + weight * (level gt half)
  meas tran level find v(xdut.$line) at = 33u
  let trim_second = trim_second + weight * (level gt half)
  let weight = weight * 2
end
meas tran full_scale_first avg i(vout) from = 16.5u to = 17u
meas tran reference_first avg i(viref) from = 16.5u to = 17u
meas tran full_scale_second avg i(vout) from = 33.5u to = 34u
meas tran reference_second avg i(viref) from = 33.5u to = 34u
let first_fs_pct = (full_scale_first / (255 * reference_first / 32) - 1) * 100
let restart_fs_pct = (full_scale_second / (255 * reference_second / 32) - 1) * 100
echo "first_fs_pct = $&first_fs_pct"
echo "restart_fs_pct = $&restart_fs_pct"
echo "first_trim_code = $&trim_first"
echo "restart_trim_code = $&trim_second"
.endc
.end
