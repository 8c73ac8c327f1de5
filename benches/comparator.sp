* comparator: bias and comparator through two calibration trials
.include build/netlist/bias.spice
.include build/netlist/comparator.spice

vsup vdd 0 {vdd}
vss vss 0 0
xbias vdd vss iref vss vss vss vss vss t5 cal rd vref nb vnb vnc vcm bias
xdut vddc vss cmp vnb vnc vcm cal crst cstb cmpo comparator
vsupc vddc 0 {vdd}

* IREF from the chip's PMOS mirror
iref vdd iref 8u
riref vdd iref 10meg
ciref iref vss 0.2p

* RD held at VDD - 0.2 V, servo tails on NB
vrd rd 0 {vdd-0.2}
xnbload nbd nb vss vss sg13_lv_nmos w=50u l=1u ng=50
vnbload nbd 0 0.3

* DAC: cascoded source with 50 MOhm output resistance and the DUMP wire load
idac vdd cmp 0
rdac vdd cmp 50meg
cdump cmp vss 0.2p

* CMPO into the logic's input bridge
ccmpo cmpo vss 20f

* CMP can be forced to VCM + vshift through rforce to measure the sink and the clamps
eforce fnode 0 vcm 0 1
vshift fnode2 fnode 0
rforce fnode2 cmp 1e15

* LOGIC THROUGH 1K WITH 1 NS EDGES
* CAL rises at 1 us. Trial 1 resets 2 to 3 us and strobes 3.5 to 4.5 us (sampled at 4 us),
* trial 2 resets 4 to 5 us and strobes 5.5 to 6.5 us (sampled at 6 us).
vt5 t5s 0 {vdd}
rt5 t5s t5 1k
vcal cals 0 pwl(0 0 1u 0 1.001u {vdd})
rcal cals cal 1k
vcrst crsts 0 pwl(0 0 2u 0 2.001u {vdd} 3u {vdd} 3.001u 0 4u 0 4.001u {vdd} 5u {vdd} 5.001u 0)
rcrst crsts crst 1k
vcstb cstbs 0 pwl(0 0 3.5u 0 3.501u {vdd} 4.5u {vdd} 4.501u 0 5.5u 0 5.501u {vdd} 6.5u {vdd} 6.501u 0)
rcstb cstbs cstb 1k

.options reltol=1e-4 method=gear

.control
set num_threads=1
save v(cmp) v(vcm) v(cmpo) v(vdd) v(iref) i(vshift) i(vsupc) @n.xdut.xmncu.nsg13_lv_nmos[ids] @n.xdut.xmpcl.nsg13_lv_pmos[ids]
setplot const
let level = vector(5)
let clamp = vector(5)
let setting = vector(4)
let trip = vector(3)
let swing = vector(4)
let choice = vector(2)

* CMP FORCED, NO RESET OR STROBE
alter @vcrst[pwl] = [ 0 0 7u 0 ]
alter @vcstb[pwl] = [ 0 0 7u 0 ]
alter rforce resistance = 1
let shift = vector(5)
let shift[1] = 0.05
let shift[2] = -0.05
let shift[3] = 0.1
let shift[4] = -0.1
let index = 0
while index < 5
  let value = shift[index]
  alter vshift dc = $&value
  tran 2n 6u
  let last = length(v(cmp)) - 1
  let const.level[index] = -i(vshift)[last]
  let const.clamp[index] = abs(@n.xdut.xmncu.nsg13_lv_nmos[ids][last]) + abs(@n.xdut.xmpcl.nsg13_lv_pmos[ids][last])
  let const.setting[0] = v(vdd)[last]
  let const.setting[1] = v(vcm)[last]
  let const.setting[2] = 8e-6 + (v(vdd)[last] - v(iref)[last]) / 10e6
  meas tran idd_off find i(vsupc) at=0.9u
  let const.setting[3] = -idd_off
  setplot const
  let index = index + 1
end
alter rforce resistance = 1e15
alter vshift dc = 0
let high = setting[0]
alter @vcrst[pwl] = [ 0 0 2u 0 2.001u $&high 3u $&high 3.001u 0 4u 0 4.001u $&high 5u $&high 5.001u 0 ]
alter @vcstb[pwl] = [ 0 0 3.5u 0 3.501u $&high 4.5u $&high 4.501u 0 5.5u 0 5.501u $&high 6.5u $&high 6.501u 0 ]

* The sink is the forced current plus the DAC resistor's (VDD - VCM) / 50M.
* Trip points are taken against this measured sink, so they hold the comparator's offset alone.
let supply = setting[0]
let vcm_v = setting[1]
let iref_in = setting[2]
let isink = level[0] + (supply - vcm_v) / 50e6
let ref_error_pct = (isink / (iref_in * 255 / 32) - 1) * 100
let clamp_leak_na = clamp[0] * 1e9
let clamp_leak50_na = max(clamp[1], clamp[2]) * 1e9
let clamp_high_ua = clamp[3] * 1e6
let clamp_low_ua = clamp[4] * 1e6
let base = isink - (supply - vcm_v) / 50e6
let idd_off_na = setting[3] * 1e9

* BISECTION OVER THE DAC EXCESS, 9 STEPS OVER +/-0.5 UA
* pass 0: trial 2, pass 1: trial 1, pass 2: trial 2 with 10 mV on the latch input device
let pass = 0
while pass < 3
  if pass = 2
    alter @n.xdut.xmpi1.nsg13_lv_pmos[delvto] = 0.01
  end
  let low = -0.5e-6
  let high = 0.5e-6
  let step = 0
  while step < 9
    let middle = (low + high) / 2
    let current = base + middle
    alter idac dc = $&current
    tran 5n 6.1u
    if pass = 1
      meas tran decision find v(cmpo) at=4u
    else
      meas tran decision find v(cmpo) at=6u
    end
    let const.choice[0] = decision
    setplot const
    if choice[0] > supply / 2
      let high = middle
    else
      let low = middle
    end
    let step = step + 1
  end
  let const.trip[pass] = (low + high) / 2
  let pass = pass + 1
end
alter @n.xdut.xmpi1.nsg13_lv_pmos[delvto] = 0

* EXCURSIONS WITH THE DAC 16 UA ABOVE AND BELOW
* 1 ns steps, because the overshoot after CRST falls lasts about 20 ns
let current = base + 16e-6
alter idac dc = $&current
tran 5n 6.1u 0 1n
meas tran peak1 max v(cmp) from=3u to=4.5u
meas tran peak2 max v(cmp) from=5u to=6.1u
let const.swing[0] = peak1
let const.swing[1] = peak2
setplot const
let current = base - 16e-6
alter idac dc = $&current
tran 5n 6.1u 0 1n
meas tran dip1 min v(cmp) from=3u to=4.5u
meas tran dip2 min v(cmp) from=5u to=6.1u
let const.swing[2] = dip1
let const.swing[3] = dip2
setplot const

let trip_na = trip[0] * 1e9
let trip_first_na = trip[1] * 1e9
let trip_offset_na = trip[2] * 1e9
let cmp_high_mv = (max(swing[0], swing[1]) - vcm_v) * 1000
let cmp_low_mv = (vcm_v - min(swing[2], swing[3])) * 1000
echo "vcm_v = $&vcm_v"
echo "idd_off_na = $&idd_off_na"
echo "ref_error_pct = $&ref_error_pct"
echo "clamp_leak_na = $&clamp_leak_na"
echo "clamp_leak50_na = $&clamp_leak50_na"
echo "clamp_high_ua = $&clamp_high_ua"
echo "clamp_low_ua = $&clamp_low_ua"
echo "trip_na = $&trip_na"
echo "trip_first_na = $&trip_first_na"
echo "trip_offset_na = $&trip_offset_na"
echo "cmp_high_mv = $&cmp_high_mv"
echo "cmp_low_mv = $&cmp_low_mv"
.endc

.end
