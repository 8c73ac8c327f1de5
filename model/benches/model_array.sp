Bietra model parameters: branch currents and the steering pairs against their drain voltage
.include model_levels.spice
.include $ROOT/model/benches/code_lines.spice
.include $ROOT/model/benches/branch_ammeters.spice

* DUT
vdd VDD 0 {vdd}
xarray S X0 X1 X2 X3 X4 X5 X6 X7 X8 X9 X10 X11 X12 0 unit_array
xcells VDD 0 VCAS Y0 Y1 Y2 Y3 Y4 Y5 Y6 Y7 Y8 Y9 Y10 Y11 Y12
+ T0 T1 T2 T3 T4 T5 T6 B16 L0 L1 L2 L3 CAL OUT DUMP CMP SINK current_cells

* SUMMING NODE AND CASCODE GATES
* Servo_out holds S with the gain of a two-stage loop, so at DC S is a stiff
* node, and VCAS draws no current. Both are held at the levels that the bias
* bench measured at mid trim.
vs S 0 {s_level}
vvcas VCAS 0 {vcas_level}

* DRAINS
* OUT and the dump bus are forced and swept. The terminator drains into SINK,
* which the select switch joins to the dump bus in normal mode. The
* comparator holds CMP at VSS outside calibration.
vout OUT 0 {weigh_level}
vdump DUMP 0 {weigh_level}
r_cal 0 CAL 1k
r_cmp CMP 0 1k

.param weigh_level = {0.4 * vdd}
.csparam supply = {vdd}

.option klu

.control
set num_threads=1
let top = supply - 0.36

* WEIGHTS
* Every line high with both drains at one level
alter vcode dc = 255
op
foreach branch 0 1 2 3 4 5 6 7 8 9 10 11 12
  let current = i(vx$branch)
  echo "weigh branch $branch i $&current"
end

* OUT SIDE
* Every branch but the terminator on OUT, swept, with the dump bus held.
* OUT's current less the branches' is the leakage into OUT.
dc vout 0 $&top 0.02
let segments = i(vx0) + i(vx1) + i(vx2) + i(vx3) + i(vx4) + i(vx5) + i(vx6)
let branches = segments + i(vx7) + i(vx8) + i(vx9) + i(vx10) + i(vx11)
let point = 0
while point < length(v(out))
  let voltage = v(out)[point]
  let current = branches[point]
  let leak = i(vout)[point] - branches[point]
  echo "out_side v $&voltage i $&current leak $&leak"
  let point = point + 1
end

* DUMP SIDE
* Every branch on the dump bus, swept, with OUT held
alter vcode dc = 0
dc vdump 0 $&top 0.02
let segments = i(vx0) + i(vx1) + i(vx2) + i(vx3) + i(vx4) + i(vx5) + i(vx6)
let branches = segments + i(vx7) + i(vx8) + i(vx9) + i(vx10) + i(vx11) + i(vx12)
let point = 0
while point < length(v(dump))
  let voltage = v(dump)[point]
  let current = branches[point]
  echo "dump_side v $&voltage i $&current"
  let point = point + 1
end

* OFF STATE
* Every branch on the dump bus with OUT swept: OUT's current is the leakage
* of the off switches and of OUT's own junctions.
dc vout 0 $&top 0.02
let point = 0
while point < length(v(out))
  let voltage = v(out)[point]
  let pin = i(vout)[point]
  echo "off_state v $&voltage out $&pin"
  let point = point + 1
end
.endc
.end
