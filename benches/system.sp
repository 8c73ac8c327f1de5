Bietra system: supply ramp, reset, trim search and codes across every carry
.include $ROOT/spice/bietra_core.spice
.include $ROOT/spice/bietra.spice

* SUPPLY AND REFERENCE
* The chip's reference is a PMOS mirror output on its own supply, and IREF
* arrives after VDD. The vector file releases RST_N at 22 us, exactly the pin
* table's minimum settling time after IREF is valid. The pin current differs
* from 8 uA by the mirror's output resistance, so viref measures the
* reference that the trim is judged against. The rows on the IREF range set
* reference_current.
.param reference_current = 8u
.param t_supply = 10u
.param t_iref = 12u
.param t_settle = 10u
vdd VDD 0 pwl(0 0 {t_supply} {vdd})
vrefsupply REFSUPPLY 0 pwl(0 0 {t_supply} {vdd})
iref REFGATE 0 pwl(0 0 {t_supply} 0 {t_iref} {reference_current})
xref_diode REFGATE REFGATE REFSUPPLY REFSUPPLY sg13_lv_pmos w=4u l=4u ng=1 m=1
xref_out REFOUT REFGATE REFSUPPLY REFSUPPLY sg13_lv_pmos w=4u l=4u ng=1 m=1
c_iref REFOUT 0 0.2p
viref REFOUT IREF 0

* CLOCK
vclk drive_clk 0 pulse(0 {vdd} 0.5u 1n 1n 499n 1u)
r_clk drive_clk CLK 1k
c_clk CLK 0 20f

* INSTANCE ADDRESS 37
vid_high ID_HIGH 0 {vdd}
r_id5 ID_HIGH ID5 1k
r_id4 0 ID4 1k
r_id3 0 ID3 1k
r_id2 ID_HIGH ID2 1k
r_id1 0 ID1 1k
r_id0 ID_HIGH ID0 1k

* RESET AND BUS
.model bus_vectors d_source (input_file="$ROOT/build/bench/system_bus.txt")
.model bench_out dac_bridge (out_low=0 out_high={vdd} t_rise=1n t_fall=1n)
a_vectors [m_rst m_a5 m_a4 m_a3 m_a2 m_a1 m_a0 m_d7 m_d6 m_d5 m_d4 m_d3 m_d2 m_d1 m_d0 m_we m_window]
+ bus_vectors
a_drive [m_rst m_a5 m_a4 m_a3 m_a2 m_a1 m_a0 m_d7 m_d6 m_d5 m_d4 m_d3 m_d2 m_d1 m_d0 m_we m_window]
+ [drive_rst drive_a5 drive_a4 drive_a3 drive_a2 drive_a1 drive_a0
+ drive_d7 drive_d6 drive_d5 drive_d4 drive_d3 drive_d2 drive_d1 drive_d0 drive_we WINDOW] bench_out
r_rst drive_rst RST_N 1k
c_rst RST_N 0 20f
r_a5 drive_a5 BUS_A5 1k
r_a4 drive_a4 BUS_A4 1k
r_a3 drive_a3 BUS_A3 1k
r_a2 drive_a2 BUS_A2 1k
r_a1 drive_a1 BUS_A1 1k
r_a0 drive_a0 BUS_A0 1k
r_d7 drive_d7 BUS_D7 1k
r_d6 drive_d6 BUS_D6 1k
r_d5 drive_d5 BUS_D5 1k
r_d4 drive_d4 BUS_D4 1k
r_d3 drive_d3 BUS_D3 1k
r_d2 drive_d2 BUS_D2 1k
r_d1 drive_d1 BUS_D1 1k
r_d0 drive_d0 BUS_D0 1k
r_we drive_we BUS_WE 1k

* DUT AND NEXT STAGE
xdut VDD 0 IREF OUT CLK RST_N BUS_A0 BUS_A1 BUS_A2 BUS_A3 BUS_A4 BUS_A5
+ BUS_D0 BUS_D1 BUS_D2 BUS_D3 BUS_D4 BUS_D5 BUS_D6 BUS_D7 BUS_WE
+ ID0 ID1 ID2 ID3 ID4 ID5 DONE bietra
c_done DONE 0 20f
vout OUT load 0
xload load load 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1

.csparam supply = {vdd}
.csparam iref_valid = {t_iref}
.csparam settle_time = {t_settle}

.control
set num_threads=1
save v(CLK) v(RST_N) v(DONE) v(WINDOW) i(vout) i(vdd) i(viref) v(xdut.cstb)
+ v(xdut.trim0) v(xdut.trim1) v(xdut.trim2) v(xdut.trim3) v(xdut.trim4) v(xdut.trim5)
+ v(xdut.xcore.vcas) v(xdut.xcore.cmp) v(xdut.xcore.vcm)
+ @n.xdut.xcore.xservo_out.xmout.nsg13_lv_pmos[vsat] @n.xdut.xcore.xservo_out.xmsink.nsg13_lv_nmos[vsat]
* Steps of up to 50 ns where nothing switches. At tt this gave the figures of
* a 2 ns limit within 0.002 LSB in a third of the time.
tran 2n 128u 0 50n

let failures = 0
let half = supply / 2

* SEARCH
meas tran t_release when v(RST_N) = half rise = 1
meas tran t_done when v(DONE) = half rise = 1
if abs(t_release - iref_valid - settle_time) > 10e-9
  echo "error: RST_N released at $&t_release s, not at the minimum settling time"
  quit 1
end
let search_cycles = ceil((t_done - t_release) / 1e-6 - 1e-3)
if search_cycles > 16
  let failures = failures + 1
  echo "check: DONE after $&search_cycles cycles"
end
let t_read = t_done + 0.5e-6
let trim = 0
let weight = 1
foreach line trim0 trim1 trim2 trim3 trim4 trim5
  meas tran level find v(xdut.$line) at = t_read
  let trim = trim + weight * (level gt half)
  let weight = weight * 2
end
if trim = 0 | trim = 63
  let failures = failures + 1
  echo "check: trim ended at its range limit"
end

* STROBES
let strobe = 1
while strobe <= 6
  meas tran t_strobe when v(xdut.cstb) = half rise = $&strobe
  meas tran vcas find v(xdut.xcore.vcas) at = t_strobe
  meas tran source_margin find @n.xdut.xcore.xservo_out.xmout.nsg13_lv_pmos[vsat] at = t_strobe
  meas tran sink_margin find @n.xdut.xcore.xservo_out.xmsink.nsg13_lv_nmos[vsat] at = t_strobe
  meas tran cmp find v(xdut.xcore.cmp) at = t_strobe
  meas tran vcm find v(xdut.xcore.vcm) at = t_strobe
  * The architecture's VCAS range, VDD - 0.5 V at the top, is what servo_out
  * must reach. Above it the loop holds while the output pair stays saturated.
  if vcas < 0.15 | source_margin < 0.05 | sink_margin < 0.05
    let failures = failures + 1
    echo "check: VCAS $&vcas V, output pair saturated by $&source_margin V and $&sink_margin V at strobe $&strobe"
  end
  if abs(cmp - vcm) > 0.1
    let failures = failures + 1
    echo "check: CMP $&cmp V against VCM $&vcm V at strobe $&strobe"
  end
  let strobe = strobe + 1
end

* OUTPUT WINDOWS
* Window order as in system_bus.py: the write made during the search,
* the carry codes, then full scale after a write to another instance.
let window_count = 23
let window_current = vector(window_count)
let index = 0
while index < window_count
  let edge = index + 1
  meas tran t_open when v(WINDOW) = half rise = $&edge
  meas tran t_close when v(WINDOW) = half fall = $&edge
  meas tran current avg i(vout) from = t_open to = t_close
  let window_current[index] = current
  let index = index + 1
end
compose codes values 100 0 1 7 8 15 16 31 32 63 64 95 96 127 128 159 160 191 192 223 224 255 255
let full_scale = window_current[21]
let lsb = full_scale / 255
meas tran t_open when v(WINDOW) = half rise = 22
meas tran t_close when v(WINDOW) = half fall = 22
meas tran reference avg i(viref) from = t_open to = t_close
let fs_error_pct = (full_scale / (255 * reference / 32) - 1) * 100

let index = 0
while index < window_count
  let measured = window_current[index] / lsb
  let expected = codes[index]
  echo "code $&expected: $&measured LSB"
  let index = index + 1
end

if abs(window_current[0] / lsb - 100) > 1.5
  let failures = failures + 1
  echo "check: the write made during the search was lost"
end
if abs(window_current[22] - full_scale) > 0.5 * lsb
  let failures = failures + 1
  echo "check: a write to another instance was taken"
end

* CARRIES
let pair = 0
while pair < 10
  let low = 2 * pair + 1
  let high = low + 1
  let step = (window_current[high] - window_current[low]) / lsb
  if step < 0.1 | step > 1.9
    let failures = failures + 1
    echo "check: step of $&step LSB at pair $&pair"
  end
  let pair = pair + 1
end

* SUPPLY CURRENT AT CODE 255
meas tran supply_current avg i(vdd) from = t_open to = t_close
let idd_ua = -supply_current * 1e6

echo "failures = $&failures"
echo "search_cycles = $&search_cycles"
echo "fs_error_pct = $&fs_error_pct"
echo "idd_ua = $&idd_ua"
echo "trim_code = $&trim"
.endc
.end
