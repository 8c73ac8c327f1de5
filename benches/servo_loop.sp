Bietra servo loops: mirror with servo_ref and servo_out, loop gain and IB step
.include build/netlist/mirror.spice
.include build/netlist/servo.spice

.param ib=8u cload=0
.param ref_open=0 out_open=0
.options method=gear

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0
vsupply_ref vdd vdd_ref 0
vsupply_out vdd vdd_out 0

* NB FROM 1 UA
inb vdd nb 1u
rnb vdd nb 10meg
cnb nb vss 0.2p
xmnb nb nb vss vss sg13_lv_nmos w=1u l=1u ng=1 m=1

* VREF, RSH AND IB
xrvref vdd vref vss rppd w=1e-6 l=172e-6 m=1 b=0
xmvref vref nb vss vss sg13_lv_nmos w=3u l=1u ng=3 m=1
xcvref vref vdd cap_cmim w=26e-6 l=26e-6 m=1
xrsh rd vref vss rppd w=1e-6 l=77e-6 m=1 b=0
ib rd vss dc {ib} pulse({ib} {1.125*ib} 1u 10n 10n 10u 20u)
rib rd vss 10meg

* DUT
xmirror vdd vg rd s mirror
xservo_ref vdd_ref vss rd_sense vref_sense vg nb servo cc_width=14u sink_units=5 mout_fingers=8
xservo_out vdd_out vss vref s_sense vcas nb servo cc_width=33u sink_units=3 mout_fingers=5

* LOOP BREAKS
* VREF follows RD through Rsh, so servo_ref is opened at both inputs and
* its loop returns as RD minus VREF; opening INP alone leaves a positive
* loop through INN closed and the result means nothing.
lref_p rd rd_sense {1e12*ref_open + 1e-12}
cref_p ref_drive rd_sense {1e12*ref_open + 1e-18}
vref_drive ref_drive 0 dc 0 ac 1
lref_n vref vref_sense {1e12*ref_open + 1e-12}
cref_n vss vref_sense {1e12*ref_open + 1e-18}
lout s s_sense {1e12*out_open + 1e-12}
cout out_drive s_sense {1e12*out_open + 1e-18}
vout_drive out_drive 0 dc 0 ac 1

* ARRAY AS SEEN FROM S
vsense s array 0
xrarray array x vss rppd w=16e-6 l=61.5e-6 m=1 b=0
xmcas drain vcas x vdd sg13_lv_pmos w=1536u l=1u ng=256 m=1
cvcas vcas vss 0.3p
xmload drain drain vss vss sg13_lv_nmos w=4u l=1u ng=1 m=1
cload drain vss {cload}

.control
set num_threads=1
let pm_ref_deg = 360
let pm_out_deg = 360
let ugf_ref_mhz = 1e6
let ugf_out_mhz = 1e6
let gain_ref_db = 1e6
let gain_out_db = 1e6
let amp_ref_db = 1e6
let amp_out_db = 1e6
let failed = 0
let pm_worst_deg = 0
let vg_v = 0
let vcas_v = 0
let servo_ref_ua = 0
let servo_out_ua = 0
let settle_ns = 0

foreach current 6u 8u 10u
  foreach load 0 5p
    alterparam ib = $current
    alterparam cload = $load

    * REFERENCE-DRAIN LOOP
    alterparam ref_open = 1
    alterparam out_open = 0
    reset
    ac dec 40 10 1g
    let loop = -(v(rd) - v(vref)) / v(rd_sense)
    let loop_db = db(loop)
    let loop_phase = cph(loop) * 180 / pi
    let amp = db(v(vg) / v(rd_sense))
    let ugf = -1
    let phase = -1000
    meas ac ugf when loop_db = 0 fall = 1
    meas ac phase find loop_phase at = ugf
    meas ac loop_dc find loop_db at = 10
    meas ac amp_dc find amp at = 10
    let margin = 180 + phase
    if ugf < 0
      let failed = failed + 1
    end
    echo "ib $current cload $load servo_ref: ugf $&ugf Hz, margin $&margin deg, loop $&loop_dc dB, amplifier $&amp_dc dB"
    if margin < pm_ref_deg
      let pm_ref_deg = margin
    end
    if ugf / 1e6 < ugf_ref_mhz
      let ugf_ref_mhz = ugf / 1e6
    end
    if loop_dc < gain_ref_db
      let gain_ref_db = loop_dc
    end
    if amp_dc < amp_ref_db
      let amp_ref_db = amp_dc
    end

    * SUMMING-NODE LOOP
    alterparam ref_open = 0
    alterparam out_open = 1
    reset
    ac dec 40 10 1g
    let loop = -v(s) / v(s_sense)
    let loop_db = db(loop)
    let loop_phase = cph(loop) * 180 / pi
    let amp = db(v(vcas) / v(s_sense))
    let ugf = -1
    let phase = -1000
    meas ac ugf when loop_db = 0 fall = 1
    meas ac phase find loop_phase at = ugf
    meas ac loop_dc find loop_db at = 10
    meas ac amp_dc find amp at = 10
    let margin = 180 + phase
    if ugf < 0
      let failed = failed + 1
    end
    echo "ib $current cload $load servo_out: ugf $&ugf Hz, margin $&margin deg, loop $&loop_dc dB, amplifier $&amp_dc dB"
    if margin < pm_out_deg
      let pm_out_deg = margin
    end
    if ugf / 1e6 < ugf_out_mhz
      let ugf_out_mhz = ugf / 1e6
    end
    if loop_dc < gain_out_db
      let gain_out_db = loop_dc
    end
    if amp_dc < amp_out_db
      let amp_out_db = amp_dc
    end
  end
end

* A crossing that was not found voids every margin.
if failed > 0
  let pm_ref_deg = 0
  let pm_out_deg = 0
end
let pm_worst_deg = pm_ref_deg
if pm_out_deg < pm_worst_deg
  let pm_worst_deg = pm_out_deg
end

* OPERATING POINT AT T = 32
alterparam ib = 8u
alterparam cload = 0
alterparam ref_open = 0
alterparam out_open = 0
reset
op
let vg_v = v(vg)
let vcas_v = v(vcas)
let servo_ref_ua = i(vsupply_ref) * 1e6
let servo_out_ua = i(vsupply_out) * 1e6

* IB STEP OF 12.5 PERCENT
tran 1n 4u
let current_s = i(vsense)
meas tran current_final avg current_s from = 3.8u to = 4u
let deviation = abs(current_s - current_final) / current_final
let settled_at = -1
meas tran settled_at when deviation = 1e-3 cross = last
let settle_ns = (settled_at - 1u) * 1e9
if settled_at < 1u
  let settle_ns = 1e6
end

echo "pm_ref_deg = $&pm_ref_deg"
echo "ugf_ref_mhz = $&ugf_ref_mhz"
echo "pm_out_deg = $&pm_out_deg"
echo "ugf_out_mhz = $&ugf_out_mhz"
echo "pm_worst_deg = $&pm_worst_deg"
echo "gain_ref_db = $&gain_ref_db"
echo "gain_out_db = $&gain_out_db"
echo "amp_ref_db = $&amp_ref_db"
echo "amp_out_db = $&amp_out_db"
echo "vg_v = $&vg_v"
echo "vcas_v = $&vcas_v"
echo "servo_ref_ua = $&servo_ref_ua"
echo "servo_out_ua = $&servo_out_ua"
echo "settle_ns = $&settle_ns"
.endc
.end
