Bietra model parameters: the dump bus against OUT and the dump current
.include model_levels.spice
.include $ROOT/model/benches/code_lines.spice
.include $ROOT/model/benches/branch_ammeters.spice

* DUT
* The follower senses the dump bus and holds SINK, and the select switch in
* current_cells joins the two. The array's own branches give the dump
* current with their real output impedance.
vdd VDD 0 {vdd}
xfollower VDD 0 OUT SINK NB DUMP CAL dump_follower
xarray S X0 X1 X2 X3 X4 X5 X6 X7 X8 X9 X10 X11 X12 0 unit_array
xcells VDD 0 VCAS Y0 Y1 Y2 Y3 Y4 Y5 Y6 Y7 Y8 Y9 Y10 Y11 Y12
+ T0 T1 T2 T3 T4 T5 T6 B16 L0 L1 L2 L3 CAL OUT DUMP CMP SINK current_cells

* BIAS LEVELS
* As in the array bench, S and VCAS are held at the levels that the bias
* bench measured. NB feeds only gates here, and its source stands for the
* bias cell's diode.
vs S 0 {s_level}
vvcas VCAS 0 {vcas_level}
vnb NB 0 {nb_level}

* OUT
* Swept by a source, which also takes the current of the branches on OUT
vout OUT 0 0
r_cal 0 CAL 1k
r_cmp CMP 0 1k

.csparam supply = {vdd}

.option klu

.control
set num_threads=1
let top = supply - 0.4

* Code 255 leaves the terminator alone on the dump bus, code 0 puts every
* branch there.
foreach code 255 224 192 160 128 96 64 32 0
  alter vcode dc = $code
  dc vout 0 $&top 0.02
  let total = i(vx0) + i(vx1) + i(vx2) + i(vx3) + i(vx4) + i(vx5) + i(vx6)
  let total = total + i(vx7) + i(vx8) + i(vx9) + i(vx10) + i(vx11) + i(vx12)
  let point = 0
  while point < length(v(out))
    let voltage = v(out)[point]
    let bus = v(dump)[point]
    let current = total[point] - i(vout)[point]
    echo "follower code $code vout $&voltage vdump $&bus idump $&current"
    let point = point + 1
  end
end
.endc
.end
