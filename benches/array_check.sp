Bietra unit_array and current_cells block check
.include build/netlist/unit_array.spice
.include build/netlist/current_cells.spice
.options reltol=1e-4 method=gear

* SUPPLIES
vdd vdd 0 {vdd}
vvcas vcas 0 {vdd-0.6} ac 1

* S AT VREF
* VDD - VREF is scaled by one rppd unit against its 16 kOhm, as the bias block's own drop moves.
irunit 0 runit 1u
xrunit runit 0 0 rppd w=1e-6 l=62e-6 m=1 b=0
bs sfeed 0 v = v(vdd) - 0.2*v(runit)/16m
vs s sfeed 0

* ARRAY WITH BRANCH AMMETERS
xarray s x0 x1 x2 x3 x4 x5 x6 x7 x8 x9 x10 x11 x12 0 unit_array
vm0 x0 y0 0
vm1 x1 y1 0
vm2 x2 y2 0
vm3 x3 y3 0
vm4 x4 y4 0
vm5 x5 y5 0
vm6 x6 y6 0
vm7 x7 y7 0
vm8 x8 y8 0
vm9 x9 y9 0
vm10 x10 y10 0
vm11 x11 y11 0
vm12 x12 y12 0
xcells vdd 0 vcas y0 y1 y2 y3 y4 y5 y6 y7 y8 y9 y10 y11 y12 t0 t1 t2 t3 t4 t5 t6 b16 l0 l1 l2 l3
+ cal out dump cmp current_cells

* LOGIC LINES THROUGH 1 KOHM
vt0 dt0 0 0
vt1 dt1 0 0
vt2 dt2 0 0
vt3 dt3 0 0
vt4 dt4 0 0
vt5 dt5 0 0
vt6 dt6 0 0
vb16 db16 0 0
vl3 dl3 0 0
vl2 dl2 0 0
vl1 dl1 0 0
vl0 dl0 0 0
vcal dcal 0 0
rt0 dt0 t0 1k
rt1 dt1 t1 1k
rt2 dt2 t2 1k
rt3 dt3 t3 1k
rt4 dt4 t4 1k
rt5 dt5 t5 1k
rt6 dt6 t6 1k
rb16 db16 b16 1k
rl3 dl3 l3 1k
rl2 dl2 l2 1k
rl1 dl1 l1 1k
rl0 dl0 l0 1k
rcal dcal cal 1k

* OUTPUT LOAD AND FORCING SOURCE
* The forcing source overrides the diode load when rforce is altered to 1 Ohm.
vmout out outload 0
xmload outload outload 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
rforce outload force 1e12
vforce force 0 0

* COMPARATOR NODE HELD AT VCM
vcmp cmp 0 0.45

.control
set num_threads=1
set curplot = new
set scratch = $curplot
setplot $scratch
op
set run = $curplot
setplot $scratch
let vddv = {$run}.v(vdd)
destroy $run
let target = 64u
let weights = vector(13)
let weights[0] = 32
let weights[1] = 32
let weights[2] = 32
let weights[3] = 32
let weights[4] = 32
let weights[5] = 32
let weights[6] = 32
let weights[7] = 16
let weights[8] = 8
let weights[9] = 4
let weights[10] = 2
let weights[11] = 1
let weights[12] = 1

* VCAS START, NEWTON WITH A LOCAL SLOPE AT CODE 0
* Each step is clamped to 0.1 V because the cascodes are nearly off at the first guess at cold corners.
let vc = vddv - 0.6
let iter = 0
while iter < 12
  alter vvcas dc = $&vc
  op
  set run = $curplot
  setplot $scratch
  let itot0 = -{$run}.vs#branch
  destroy $run
  let vcp = vc + 1m
  alter vvcas dc = $&vcp
  op
  set run = $curplot
  setplot $scratch
  let slope = (-{$run}.vs#branch - itot0)/1m
  destroy $run
  let step = (target - itot0)/slope
  let step = step - (step - 0.1)*(step gt 0.1) - (step + 0.1)*(step lt -0.1)
  let vc = vc + step
  let iter = iter + 1
end

* OUT MODES (LOAD, 0 V, VDD - 0.4 V) BY CODE
let codes = vector(5)
let codes[1] = 64
let codes[2] = 128
let codes[3] = 192
let codes[4] = 255
let iout = vector(15)
let vdsmin = 1
let dropmax = 0
let mode = 0
while mode < 3
  if mode = 0
    alter rforce = 1e12
  else
    alter rforce = 1
    if mode = 1
      alter vforce dc = 0
    else
      let vhigh = vddv - 0.4
      alter vforce dc = $&vhigh
    end
  end
  let n = 0
  while n < 5
    let code = codes[n]
    let nt = floor(code/32)
    let rest = code - 32*nt
    let level = vddv*(nt gt 0)
    alter vt0 dc = $&level
    let level = vddv*(nt gt 1)
    alter vt1 dc = $&level
    let level = vddv*(nt gt 2)
    alter vt2 dc = $&level
    let level = vddv*(nt gt 3)
    alter vt3 dc = $&level
    let level = vddv*(nt gt 4)
    alter vt4 dc = $&level
    let level = vddv*(nt gt 5)
    alter vt5 dc = $&level
    let level = vddv*(nt gt 6)
    alter vt6 dc = $&level
    let level = vddv*(rest gt 15)
    alter vb16 dc = $&level
    let rest = rest - 16*(rest gt 15)
    let level = vddv*(rest gt 7)
    alter vl3 dc = $&level
    let rest = rest - 8*(rest gt 7)
    let level = vddv*(rest gt 3)
    alter vl2 dc = $&level
    let rest = rest - 4*(rest gt 3)
    let level = vddv*(rest gt 1)
    alter vl1 dc = $&level
    let rest = rest - 2*(rest gt 1)
    let level = vddv*(rest gt 0)
    alter vl0 dc = $&level

* Total held at 64 uA through VCAS, as M2 and servo_out hold it in the core
    let iter = 0
    while iter < 5
      alter vvcas dc = $&vc
      op
      set run = $curplot
      setplot $scratch
      let vc = vc + (target + {$run}.vs#branch)/slope
      destroy $run
      let iter = iter + 1
    end
    alter vvcas dc = $&vc
    op
    set run = $curplot
    setplot $scratch
    let iout[5*mode + n] = {$run}.vmout#branch

    if mode = 0
      if code = 0
        let dump0 = {$run}.v(dump)
      end
      if code = 255
        let dump255 = {$run}.v(dump)
        let itot = -{$run}.vs#branch
        let vcas255 = vc
        let idd = -{$run}.vdd#branch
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
        ac lin 1 1k 1k
        set acrun = $curplot
        setplot $scratch
        let cvcas = -imag({$acrun}.vvcas#branch)/(2*pi*1k)
        destroy $acrun
      end
    end

    if mode = 2
      if code ge 128
        let vds = vector(13)
        let vds[0] = {$run}.v(y0) - {$run}.v(xcells.drain_t0)
        let vds[1] = {$run}.v(y1) - {$run}.v(xcells.drain_t1)
        let vds[2] = {$run}.v(y2) - {$run}.v(xcells.drain_t2)
        let vds[3] = {$run}.v(y3) - {$run}.v(xcells.drain_t3)
        let vds[4] = {$run}.v(y4) - {$run}.v(xcells.drain_t4)
        let vds[5] = {$run}.v(y5) - {$run}.v(xcells.drain_t5)
        let vds[6] = {$run}.v(y6) - {$run}.v(xcells.drain_t6)
        let vds[7] = {$run}.v(y7) - {$run}.v(xcells.drain_b16)
        let vds[8] = {$run}.v(y8) - {$run}.v(xcells.drain_l3)
        let vds[9] = {$run}.v(y9) - {$run}.v(xcells.drain_l2)
        let vds[10] = {$run}.v(y10) - {$run}.v(xcells.drain_l1)
        let vds[11] = {$run}.v(y11) - {$run}.v(xcells.drain_l0)
        let vds[12] = {$run}.v(y12) - {$run}.v(xcells.drain_lt)
        if vecmin(vds) < vdsmin
          let vdsmin = vecmin(vds)
        end
      end
      if code = 255
        let drop = vector(7)
        let drop[0] = {$run}.v(xcells.drain_t0) - {$run}.v(out)
        let drop[1] = {$run}.v(xcells.drain_t1) - {$run}.v(out)
        let drop[2] = {$run}.v(xcells.drain_t2) - {$run}.v(out)
        let drop[3] = {$run}.v(xcells.drain_t3) - {$run}.v(out)
        let drop[4] = {$run}.v(xcells.drain_t4) - {$run}.v(out)
        let drop[5] = {$run}.v(xcells.drain_t5) - {$run}.v(out)
        let drop[6] = {$run}.v(xcells.drain_t6) - {$run}.v(out)
        let dropmax = vecmax(drop)
      end
    end
    destroy $run
    let n = n + 1
  end
  let mode = mode + 1
end

* CALIBRATION PATH, CAL HIGH WITH EVERY LINE LOW
alter rforce = 1e12
alter vt0 dc = 0
alter vt1 dc = 0
alter vt2 dc = 0
alter vt3 dc = 0
alter vt4 dc = 0
alter vt5 dc = 0
alter vt6 dc = 0
alter vb16 dc = 0
alter vl3 dc = 0
alter vl2 dc = 0
alter vl1 dc = 0
alter vl0 dc = 0
alter vcal dc = $&vddv
let iter = 0
while iter < 5
  alter vvcas dc = $&vc
  op
  set run = $curplot
  setplot $scratch
  let vc = vc + (target + {$run}.vs#branch)/slope
  destroy $run
  let iter = iter + 1
end
alter vvcas dc = $&vc
op
set run = $curplot
setplot $scratch
let icmp = {$run}.vcmp#branch
let itot_cal = -{$run}.vs#branch
let dump_cal = {$run}.v(dump)
destroy $run

* FIGURES
let lsb = itot/256
let inl = vector(9)
let mode = 0
while mode < 3
  let i0 = iout[5*mode]
  let i255 = iout[5*mode + 4]
  let k = 1
  while k < 4
    let inl[3*mode + k - 1] = abs((iout[5*mode + k] - i0)/((i255 - i0)/255) - codes[k])
    let k = k + 1
  end
  let mode = mode + 1
end
let ratio = branch/(weights*lsb)
print ratio
let itot_ua = itot*1e6
let fs_out_ua = iout[4]*1e6
let vcas_v = vcas255
let weight_error_lsb = vecmax(abs(branch - weights*lsb)/lsb)
let out_inl_load_lsb = vecmax(inl[0,2])
let out_inl_low_lsb = vecmax(inl[3,5])
let out_inl_high_lsb = vecmax(inl[6,8])
let out_inl_lsb = vecmax(inl)
let vds_min_mv = vdsmin*1000
let switch_drop_mv = dropmax*1000
let cvcas_pf = cvcas*1e12
let dump_code0_v = dump0
let dump_code255_v = dump255
let idd_local_ua = idd*1e6
let cmp_cal_ua = icmp*1e6
let cal_error_lsb = (icmp - 255*itot_cal/256)/(itot_cal/256)
let dump_cal_v = dump_cal
print itot_ua fs_out_ua vcas_v weight_error_lsb
print out_inl_load_lsb out_inl_low_lsb out_inl_high_lsb out_inl_lsb
print vds_min_mv switch_drop_mv cvcas_pf dump_code0_v dump_code255_v
print idd_local_ua cmp_cal_ua cal_error_lsb dump_cal_v
.endc
.end
