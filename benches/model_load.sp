Bietra model parameters: the next stage's voltage against the DAC's current
* NEXT STAGE
vdd VDD 0 {vdd}
idac VDD OUT 0
xload OUT OUT 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1

.control
set num_threads=1
dc idac 0 64u 1u
let point = 0
while point < length(v(out))
  let voltage = v(out)[point]
  let current = point * 1u
  echo "load iout $&current vout $&voltage"
  let point = point + 1
end
.endc
.end
