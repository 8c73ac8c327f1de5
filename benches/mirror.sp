Bietra mirror: ratio of M2 to eight times M1 at IB = 8 uA

* SUPPLY AND DRAINS
* Both servos hold their drains at VREF = VDD - 0.2 V, so the bench holds RD
* and S there with ideal sources, which also measure the currents. The
* control section searches VG for IB.
vdd VDD 0 {vdd}
vrd RD 0 {vdd - 0.2}
vs S 0 {vdd - 0.2}
vvg VG 0 {vdd - 0.6}

xmirror VDD VG RD S mirror

.csparam supply = {vdd}

.control
set num_threads=1
set curplot = new
set scratch = $curplot

* VG SEARCH, SECANT ON THE CURRENT INTO RD
let target = 8u
let vg = supply - 0.6
let vg_last = vg - 0.05
alter vvg dc = $&vg_last
op
set run = $curplot
setplot $scratch
let i_last = {$run}.vrd#branch
destroy $run
let error = 1
let iter = 0
while iter < 20
  alter vvg dc = $&vg
  op
  set run = $curplot
  setplot $scratch
  let i_now = {$run}.vrd#branch
  let error = abs(i_now - target)
  if error < 0.1n
    break
  end
  destroy $run
  let step = (target - i_now) * (vg - vg_last) / (i_now - i_last)
  let step = step - (step - 0.1) * (step gt 0.1) - (step + 0.1) * (step lt -0.1)
  let vg_last = vg
  let i_last = i_now
  let vg = vg + step
  let iter = iter + 1
end

* RATIO
if error < 0.1n
  let i_m1 = {$run}.vrd#branch
  let i_m2 = {$run}.vs#branch
  let ratio_error_pct = 100 * (i_m2 / (8 * i_m1) - 1)
  let ib_ua = i_m1 * 1e6
  let vg_v = vg
  echo "ratio_error_pct = $&ratio_error_pct"
  echo "ib_ua = $&ib_ua"
  echo "vg_v = $&vg_v"
else
  echo "VG search did not reach 8 uA: error $&error A after $&iter steps"
end
.endc
.end
