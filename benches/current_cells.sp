Bietra current_cells: branch weight errors of the cascodes at code 255

* SUPPLY AND SUMMING NODE
* Servo_out holds S at VREF, so S is a stiff node at VDD - 0.2 V and VCAS is
* whatever gives M2's 64 uA. The control section searches VCAS.
vdd VDD 0 {vdd}
vs S 0 {vdd - 0.2}
vvcas VCAS 0 {vdd - 0.6}

* ARRAY, AMMETER IN EVERY BRANCH
xarray S A0 A1 A2 A3 A4 A5 A6 A7 A8 A9 A10 A11 A12 0 unit_array
vm0 A0 X0 0
vm1 A1 X1 0
vm2 A2 X2 0
vm3 A3 X3 0
vm4 A4 X4 0
vm5 A5 X5 0
vm6 A6 X6 0
vm7 A7 X7 0
vm8 A8 X8 0
vm9 A9 X9 0
vm10 A10 X10 0
vm11 A11 X11 0
vm12 A12 X12 0

* CURRENT CELLS
* Code 255 with CAL low: every branch on OUT, the terminator on SINK, DUMP on
* SINK through the select switches. The logic drives each line through 1 kOhm.
xcells VDD 0 VCAS X0 X1 X2 X3 X4 X5 X6 X7 X8 X9 X10 X11 X12
+ T0 T1 T2 T3 T4 T5 T6 B16 L0 L1 L2 L3 CAL OUT DUMP CMP SINK current_cells
rt0 T0 VDD 1k
rt1 T1 VDD 1k
rt2 T2 VDD 1k
rt3 T3 VDD 1k
rt4 T4 VDD 1k
rt5 T5 VDD 1k
rt6 T6 VDD 1k
rb16 B16 VDD 1k
rl0 L0 VDD 1k
rl1 L1 VDD 1k
rl2 L2 VDD 1k
rl3 L3 VDD 1k
rcal CAL 0 1k

* LOADS
* OUT sits where the next stage's diode holds it at full scale, and the dump
* follower holds SINK, so DUMP, at the same level. CMP rests at VCM.
vout OUT 0 0.55
vsink SINK 0 0.55
vcmp CMP 0 0.45

* REFERENCE PASS
* These resistors are open in the first pass. The second closes them, so every
* X node sits at one voltage and the array's own division is measured in the
* same sample; the difference between the passes is the cascodes' share.
vxc XC 0 {vdd - 0.27}
rf0 X0 XC 1e12
rf1 X1 XC 1e12
rf2 X2 XC 1e12
rf3 X3 XC 1e12
rf4 X4 XC 1e12
rf5 X5 XC 1e12
rf6 X6 XC 1e12
rf7 X7 XC 1e12
rf8 X8 XC 1e12
rf9 X9 XC 1e12
rf10 X10 XC 1e12
rf11 X11 XC 1e12
rf12 X12 XC 1e12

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

if error < 1n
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

* BRANCHES THROUGH THE CASCODES
  let branch = vector(13)
  let level = vector(13)
  foreach index 0 1 2 3 4 5 6 7 8 9 10 11 12
    let branch[$index] = {$run}.vm{$index}#branch
    let level[$index] = {$run}.v(x{$index})
  end
  let out_ua = abs({$run}.vout#branch) * 1e6
  let lsb = mean(branch) * 13 / 256
  let total_error = branch / lsb - weight

* BRANCHES WITH EVERY X AT THE MEAN LEVEL
  let x_mean = mean(level)
  alter vxc dc = $&x_mean
  foreach index 0 1 2 3 4 5 6 7 8 9 10 11 12
    alter rf{$index} = 1m
  end
  op
  set fixed = $curplot
  setplot $scratch
  let divided = vector(13)
  foreach index 0 1 2 3 4 5 6 7 8 9 10 11 12
    let divided[$index] = {$fixed}.vm{$index}#branch
  end
  let array_error = divided / (mean(divided) * 13 / 256) - weight

* CASCODE SHARE
* At each thermometer carry one segment replaces B16 and L3 to L0.
  let cascode_error = total_error - array_error
  print cascode_error
  let weight_error_lsb = vecmax(abs(cascode_error))
  let lower_group = cascode_error[7] + cascode_error[8] + cascode_error[9] + cascode_error[10] + cascode_error[11]
  let carry_lsb = vecmax(abs(cascode_error[0,6] - lower_group))
  let total_error_lsb = vecmax(abs(total_error))
  let itot_ua = mean(branch) * 13e6
  let vcas_v = vc
  let x_spread_mv = (vecmax(level) - vecmin(level)) * 1000
  echo "weight_error_lsb = $&weight_error_lsb"
  echo "carry_lsb = $&carry_lsb"
  echo "total_error_lsb = $&total_error_lsb"
  echo "itot_ua = $&itot_ua"
  echo "out_ua = $&out_ua"
  echo "vcas_v = $&vcas_v"
  echo "x_spread_mv = $&x_spread_mv"
else
  echo "VCAS search did not reach 64 uA: error $&error A after $&iter steps"
end
.endc
.end
