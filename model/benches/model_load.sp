Bietra model parameters: the next stage's current against its voltage
* NEXT STAGE
* The diode-connected NMOS of the linearity bench, swept by its voltage
vload OUT 0 0
xload OUT OUT 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1

.csparam supply = {vdd}

.control
set num_threads=1
let top = supply - 0.3
dc vload 0 $&top 0.005
let point = 0
while point < length(v(out))
  let voltage = v(out)[point]
  let current = -i(vload)[point]
  echo "load vout $&voltage iout $&current"
  let point = point + 1
end
.endc
.end
