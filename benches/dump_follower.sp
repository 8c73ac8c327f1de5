Bietra dump follower alone: SINK against OUT at the dump bus's extreme currents
.include build/netlist/dump_follower.spice

vsup VDD 0 {vdd}

* NB FROM THE BIAS BLOCK'S DIODE
inb VDD NB 2.25u
rnb VDD NB 10meg
xnb NB NB 0 0 sg13_lv_nmos w=2u l=1u ng=2 m=1

* OUT THROUGH THE PIN'S SOURCE RESISTANCE
vout outs 0 0
rout outs OUT 1k

* DUMP CURRENT
* The cascode drains are a current source with about 50 MOhm in parallel.
idump VDD SINK 64u
rdump VDD SINK 50meg
cdump SINK 0 0.5p

* CAL THROUGH 1K
rcal 0 CAL 1k

xdut VDD 0 OUT SINK NB SINK CAL dump_follower

.csparam supply = {vdd}

.control
set num_threads=1
let out_top = supply - 0.4
setplot const
let figure = vector(6)

* TRACKING AT THE TOP OF THE OUT RANGE
alter vout dc = $&out_top
alter idump dc = 64u
op
let const.figure[0] = (v(sink) - v(out)) * 1000
alter idump dc = 0
op
let const.figure[1] = (v(sink) - v(out)) * 1000
let const.figure[2] = -i(vsup) * 1e6

* FLOOR WITH OUT AT 0 V
alter vout dc = 0
alter idump dc = 64u
op
let const.figure[3] = v(sink)
alter idump dc = 0
op
let const.figure[4] = v(sink)

* LOWEST OUT TRACKED WITHIN 5 MV AT HALF THE DUMP CURRENT
alter idump dc = 32u
dc vout 0 $&out_top 0.005
let error = abs(v(sink) - v(out))
meas dc track_from_v when error = 5m fall = last
let const.figure[5] = track_from_v
setplot const

let error_full_mv = figure[0]
let error_empty_mv = figure[1]
let idd_ua = figure[2]
let floor_full_v = figure[3]
let floor_empty_v = figure[4]
let track_from_v = figure[5]
echo "error_full_mv = $&error_full_mv"
echo "error_empty_mv = $&error_empty_mv"
echo "floor_full_v = $&floor_full_v"
echo "floor_empty_v = $&floor_empty_v"
echo "track_from_v = $&track_from_v"
echo "idd_ua = $&idd_ua"
.endc
.end
