* bias_check: bias alone with its loads
.include build/netlist/bias.spice

vsup vdd 0 {vdd}
vss vss 0 0
xdut vdd vss iref trim0 trim1 trim2 trim3 trim4 trim5 cal rd vref nb vnb vnc vcm bias

* IREF from the chip's PMOS mirror
iref vdd iref 8u
riref vdd iref 10meg
ciref iref vss 0.2p

* RD held at VDD - 0.2 V, IB read from vrd. With vmode at 1, RD follows VREF as the servo
* would hold it, so Rsh carries no current while the VREF drop is read.
vrd rd rdset 0
brd rdset 0 v = v(vref) * v(mode) + (v(vdd) - 0.2) * (1 - v(mode))
vmode mode 0 0

* LOGIC DRIVERS THROUGH 1K
vt0 t0s 0 0
vt1 t1s 0 0
vt2 t2s 0 0
vt3 t3s 0 0
vt4 t4s 0 0
vt5 t5s 0 {vdd}
vcal cals 0 0
rt0 t0s trim0 1k
rt1 t1s trim1 1k
rt2 t2s trim2 1k
rt3 t3s trim3 1k
rt4 t4s trim4 1k
rt5 t5s trim5 1k
rcal cals cal 1k

* NB LOADS
* the two servo tails, 50 uA in all
xnbload nbd nb vss vss sg13_lv_nmos w=50u l=1u ng=50
vnbload nbd 0 0.3
* the figure's own 1u x 1u sink at 0.15 V
xnbtest nbt nb vss vss sg13_lv_nmos w=1u l=1u ng=1
vnbtest nbt 0 0.15
* and at 0.3 V
xnbtest2 nbt2 nb vss vss sg13_lv_nmos w=1u l=1u ng=1
vnbtest2 nbt2 0 0.3

* REFERENCE SINK LOAD ON VNB AND VNC
xrefc cmpd vnc refn vss sg13_lv_nmos w=255u l=1u ng=51
xrefb refn vnb vss vss sg13_lv_nmos w=153u l=18u ng=255
vref_sink cmpd 0 {0.4*vdd}

* VCM LOAD
ivcm vcm 0 0

* KLU, and 1 TOhm from every node to ground. With Sparse 1.3 alone the sweep
* lost an operating point at one crossing or another once the VCM buffer had
* grown, after gmin stepping met a singular matrix at its nulling node.
.option klu

.control
set num_threads=1
option reltol=1e-4 rshunt=1e12

* IB OVER TRIM, CAL HIGH AND LOW
setplot const
let supply = vector(1)
op
let const.supply[0] = v(vdd)
setplot const
let ib_cal = vector(64)
let ib_run = vector(64)
let code = 0
while code < 64
  let b0 = code % 2
  let b1 = floor(code / 2) % 2
  let b2 = floor(code / 4) % 2
  let b3 = floor(code / 8) % 2
  let b4 = floor(code / 16) % 2
  let b5 = floor(code / 32) % 2
  let level = b0 * supply
  alter vt0 dc = $&level
  let level = b1 * supply
  alter vt1 dc = $&level
  let level = b2 * supply
  alter vt2 dc = $&level
  let level = b3 * supply
  alter vt3 dc = $&level
  let level = b4 * supply
  alter vt4 dc = $&level
  let level = b5 * supply
  alter vt5 dc = $&level
  alter vcal dc = $&supply
  op
  let const.ib_cal[code] = -i(vrd)
  setplot const
  alter vcal dc = 0
  op
  let const.ib_run[code] = -i(vrd)
  setplot const
  let code = code + 1
end

setplot const
let step = ib_cal[63] - ib_cal[0]
let step = step / 63
let dnl = vector(63)
let k = 1
while k < 64
  let dnl[k - 1] = (ib_cal[k] - ib_cal[k - 1]) / step - 1
  let k = k + 1
end
let dnl_abs = abs(dnl)
let trim_dnl_steps = vecmax(dnl_abs)
let trim_step_min = vecmin(dnl) + 1
let ib_t0_ua = ib_cal[0] * 1e6
let ib_t32_ua = ib_cal[32] * 1e6
let ib_t63_ua = ib_cal[63] * 1e6
let ib_t0_half_ua = ib_run[0] * 1e6
let ib_t32_half_ua = ib_run[32] * 1e6
let ib_t63_half_ua = ib_run[63] * 1e6
let half_step_pct = (ib_run[32] - ib_cal[32]) / step * 100
echo "ib_t0_ua = $&ib_t0_ua"
echo "ib_t32_ua = $&ib_t32_ua"
echo "ib_t63_ua = $&ib_t63_ua"
echo "ib_t0_half_ua = $&ib_t0_half_ua"
echo "ib_t32_half_ua = $&ib_t32_half_ua"
echo "ib_t63_half_ua = $&ib_t63_half_ua"
echo "half_step_pct = $&half_step_pct"
echo "trim_dnl_steps = $&trim_dnl_steps"
echo "trim_step_min = $&trim_step_min"

* CAL LOW, T = 32: VREF, NB, SUPPLY
let vcm_level = vector(3)
alter vt5 dc = $&supply
alter vt0 dc = 0
alter vt1 dc = 0
alter vt2 dc = 0
alter vt3 dc = 0
alter vt4 dc = 0
alter vcal dc = 0
op
let iref_in = 8e-6 + (v(vdd) - v(iref)) / 10e6
let ib_gain_pct = (-i(vrd) / iref_in / (128.5 / 128) - 1) * 100
let nb_ua = -i(vnbtest) * 1e6
let nb_03_ua = -i(vnbtest2) * 1e6
echo "nb_03_ua = $&nb_03_ua"
let idd_ua = -i(vsup) * 1e6
let vnb_v = v(vnb)
let vnc_v = v(vnc)
echo "ib_gain_pct = $&ib_gain_pct"
echo "nb_ua = $&nb_ua"
echo "idd_ua = $&idd_ua"
echo "vnb_v = $&vnb_v"
echo "vnc_v = $&vnc_v"
setplot const

alter vmode dc = 1
op
let vref_drop_mv = (v(vdd) - v(vref)) * 1000
echo "vref_drop_mv = $&vref_drop_mv"
setplot const
alter vmode dc = 0

* CAL HIGH: VCM UNLOADED, SINKING AND SOURCING 16 UA
alter vcal dc = $&supply
op
let const.vcm_level[0] = v(vcm)
let idd_cal_ua = -i(vsup) * 1e6
echo "idd_cal_ua = $&idd_cal_ua"
setplot const
alter ivcm dc = -16u
op
let const.vcm_level[1] = v(vcm)
setplot const
alter ivcm dc = 16u
op
let const.vcm_level[2] = v(vcm)
setplot const
let vcm_v = vcm_level[0]
let vcm_sink_mv = (vcm_level[1] - vcm_level[0]) * 1000
let vcm_source_mv = (vcm_level[2] - vcm_level[0]) * 1000
echo "vcm_v = $&vcm_v"
echo "vcm_sink_mv = $&vcm_sink_mv"
echo "vcm_source_mv = $&vcm_source_mv"
.endc

.end
