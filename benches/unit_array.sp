Bietra unit_array: branch weights at code 255

* SUPPLY AND SUMMING NODE
* Servo_out holds S at VREF, so at DC S is a stiff node at VDD - 0.2 V and
* VCAS is whatever gives M2's 64 uA. The control section searches VCAS.
vdd VDD 0 {vdd}
vs S 0 {vdd - 0.2}
vvcas VCAS 0 {vdd - 0.6}

* ARRAY, AMMETER IN EVERY BRANCH
xarray S X0 X1 X2 X3 X4 X5 X6 X7 X8 X9 X10 X11 X12 0 unit_array
vm0 X0 Y0 0
vm1 X1 Y1 0
vm2 X2 Y2 0
vm3 X3 Y3 0
vm4 X4 Y4 0
vm5 X5 Y5 0
vm6 X6 Y6 0
vm7 X7 Y7 0
vm8 X8 Y8 0
vm9 X9 Y9 0
vm10 X10 Y10 0
vm11 X11 Y11 0
vm12 X12 Y12 0

* CASCODES
* The cascodes of current_cells, 6 um per LSB at L = 1 um, load every X with
* its real source impedance. Their steering switches drop under 10 mV when on,
* which the cascodes do not pass back to X, so the drains go straight to the
* loads. current_cells is not drawn yet, and the row is judged on drawn cells.
xcas0 OUT VCAS Y0 VDD sg13_lv_pmos w=192u l=1u ng=32 m=1
xcas1 OUT VCAS Y1 VDD sg13_lv_pmos w=192u l=1u ng=32 m=1
xcas2 OUT VCAS Y2 VDD sg13_lv_pmos w=192u l=1u ng=32 m=1
xcas3 OUT VCAS Y3 VDD sg13_lv_pmos w=192u l=1u ng=32 m=1
xcas4 OUT VCAS Y4 VDD sg13_lv_pmos w=192u l=1u ng=32 m=1
xcas5 OUT VCAS Y5 VDD sg13_lv_pmos w=192u l=1u ng=32 m=1
xcas6 OUT VCAS Y6 VDD sg13_lv_pmos w=192u l=1u ng=32 m=1
xcas7 OUT VCAS Y7 VDD sg13_lv_pmos w=96u l=1u ng=16 m=1
xcas8 OUT VCAS Y8 VDD sg13_lv_pmos w=48u l=1u ng=8 m=1
xcas9 OUT VCAS Y9 VDD sg13_lv_pmos w=24u l=1u ng=4 m=1
xcas10 OUT VCAS Y10 VDD sg13_lv_pmos w=12u l=1u ng=2 m=1
xcas11 OUT VCAS Y11 VDD sg13_lv_pmos w=6u l=1u ng=1 m=1
xcas12 OUT VCAS Y12 VDD sg13_lv_pmos w=6u l=1u ng=1 m=1

* LOAD
* The next stage's diode. The dump follower holds SINK at OUT's level, so the
* terminator's cascode drains into the same node.
xout_load OUT OUT 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1

.csparam supply = {vdd}

.control
set num_threads=1
set curplot = new
set scratch = $curplot

* VCAS SEARCH, SECANT ON THE TOTAL FROM S
let target = 64u
let vc = supply - 0.6
let vc_last = vc - 0.05
alter vvcas dc = $&vc_last
op
set run = $curplot
setplot $scratch
let i_last = -{$run}.vs#branch
destroy $run
let error = 1
let iter = 0
while iter < 12
  alter vvcas dc = $&vc
  op
  set run = $curplot
  setplot $scratch
  let i_now = -{$run}.vs#branch
  let error = abs(i_now - target)
  if error < 1n
    break
  end
  destroy $run
  let step = (target - i_now) * (vc - vc_last) / (i_now - i_last)
  let step = step - (step - 0.1) * (step gt 0.1) - (step + 0.1) * (step lt -0.1)
  let vc_last = vc
  let i_last = i_now
  let vc = vc + step
  let iter = iter + 1
end

* BRANCH WEIGHTS
if error < 1n
  let branch = vector(13)
  let branch[0] = {$run}.vm0#branch
  let branch[1] = {$run}.vm1#branch
  let branch[2] = {$run}.vm2#branch
  let branch[3] = {$run}.vm3#branch
  let branch[4] = {$run}.vm4#branch
  let branch[5] = {$run}.vm5#branch
  let branch[6] = {$run}.vm6#branch
  let branch[7] = {$run}.vm7#branch
  let branch[8] = {$run}.vm8#branch
  let branch[9] = {$run}.vm9#branch
  let branch[10] = {$run}.vm10#branch
  let branch[11] = {$run}.vm11#branch
  let branch[12] = {$run}.vm12#branch
  let level = vector(13)
  let level[0] = {$run}.v(x0)
  let level[1] = {$run}.v(x1)
  let level[2] = {$run}.v(x2)
  let level[3] = {$run}.v(x3)
  let level[4] = {$run}.v(x4)
  let level[5] = {$run}.v(x5)
  let level[6] = {$run}.v(x6)
  let level[7] = {$run}.v(x7)
  let level[8] = {$run}.v(x8)
  let level[9] = {$run}.v(x9)
  let level[10] = {$run}.v(x10)
  let level[11] = {$run}.v(x11)
  let level[12] = {$run}.v(x12)
  let weight = vector(13)
  let weight[0] = 32
  let weight[1] = 32
  let weight[2] = 32
  let weight[3] = 32
  let weight[4] = 32
  let weight[5] = 32
  let weight[6] = 32
  let weight[7] = 16
  let weight[8] = 8
  let weight[9] = 4
  let weight[10] = 2
  let weight[11] = 1
  let weight[12] = 1
  let total = mean(branch) * length(branch)
  let lsb = total / 256
  let weight_error = branch / lsb - weight
  print weight_error
  let weight_error_lsb = vecmax(abs(weight_error))

* At each thermometer carry one segment replaces B16 and L3 to L0.
  let lsb_group = weight_error[7] + weight_error[8] + weight_error[9] + weight_error[10] + weight_error[11]
  let carry = abs(weight_error[0,6] - lsb_group)
  let carry_dnl_lsb = vecmax(carry)
  let itot_ua = total * 1e6
  let vcas_v = vc
  let x_spread_mv = (vecmax(level) - vecmin(level)) * 1000
  echo "weight_error_lsb = $&weight_error_lsb"
  echo "carry_dnl_lsb = $&carry_dnl_lsb"
  echo "itot_ua = $&itot_ua"
  echo "vcas_v = $&vcas_v"
  echo "x_spread_mv = $&x_spread_mv"
else
  echo "VCAS search did not reach 64 uA: error $&error A after $&iter steps"
end
.endc
.end
