Bietra loop gains: both servos at trim 0, 32 and 63, the dump follower and the VCM buffer
* The core's wiring, with each servo's feedback inputs reached through 1 TH
* inductors and driven through 1 TF capacitors. The inputs are gates, so the
* break keeps the operating point and every load. VREF follows RD through
* Rsh, so servo_ref is opened at both inputs and its loop returns as RD minus
* VREF. One loop is opened at a time.
.include $ROOT/benches/include/core_bench.spice
.include $ROOT/benches/include/code_static.spice

.param ref_open = 0
.param out_open = 0
.param dump_open = 0

.subckt bietra_core_open VDD VSS IREF OUT
+ T0 T1 T2 T3 T4 T5 T6 B16 L0 L1 L2 L3
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 CAL CRST CSTB CMPO
xbias VDD VSS IREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 CAL RD VREF NB VNB VNC VCM bias
xmirror VDD VG RD S mirror
xservo_ref VDD VSS SENSE_RD SENSE_VREF VG NB servo cc_width=14u sink_units=5 mout_fingers=8
xservo_out VDD VSS VREF SENSE_S VCAS NB servo cc_width=33u sink_units=3 mout_fingers=5
xarray S X0 X1 X2 X3 X4 X5 X6 X7 X8 X9 X10 X11 X12 VSS unit_array
xcells VDD VSS VCAS X0 X1 X2 X3 X4 X5 X6 X7 X8 X9 X10 X11 X12
+ T0 T1 T2 T3 T4 T5 T6 B16 L0 L1 L2 L3 CAL OUT DUMP CMP SINK current_cells
xfollower VDD VSS OUT SINK NB SENSE_SINK CAL dump_follower
xcomparator VDD VSS CMP VNB VNC VCM CAL CRST CSTB CMPO comparator

* LOOP BREAKS
l_rd RD SENSE_RD {1e12 * ref_open + 1e-12}
c_rd DRIVE SENSE_RD {1e12 * ref_open + 1e-18}
l_vref VREF SENSE_VREF {1e12 * ref_open + 1e-12}
c_vref VSS SENSE_VREF {1e12 * ref_open + 1e-18}
l_s S SENSE_S {1e12 * out_open + 1e-12}
c_s DRIVE SENSE_S {1e12 * out_open + 1e-18}
l_sink DUMP SENSE_SINK {1e12 * dump_open + 1e-12}
c_sink DRIVE SENSE_SINK {1e12 * dump_open + 1e-18}
v_drive DRIVE 0 dc 0 ac 1
.ends bietra_core_open

* DUT
xdut VDD 0 IREF OUT T0 T1 T2 T3 T4 T5 T6 B16 L0 L1 L2 L3
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 CAL CRST CSTB CMPO bietra_core_open

* NEXT STAGE
vout OUT load 0
xload load load 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1
c_load OUT 0 {cload}

* CALIBRATION LINES
* core_bench.spice ties CAL and CRST low through 1 kOhm. For the VCM buffer the
* control section opens those two resistors and these drivers take over.
.param calibrate = 0
vcal drive_cal 0 {vdd * calibrate}
r_cal_drive drive_cal CAL {1e15 - calibrate * (1e15 - 1e3)}
vcrst drive_crst 0 {vdd * calibrate}
r_crst_drive drive_crst CRST {1e15 - calibrate * (1e15 - 1e3)}

* VCM BUFFER BREAK
* The buffer's loop closes inside the bias cell at XMPB's gate. While it is
* opened, the control section scales XMPB down to nothing and this equal
* device takes its drain and source, with its gate reached from VCM through
* the break. The bench checks that the two share one operating point.
.param vcm_open = 0
xvcm_input xdut.xbias.ob SENSE_VCM xdut.xbias.tv xdut.xbias.tv sg13_lv_pmos w=4u l=1u ng=1 m={vcm_open + 1e-9}
l_vcm xdut.vcm SENSE_VCM {1e12 * vcm_open + 1e-12}
c_vcm DRIVE_VCM SENSE_VCM {1e12 * vcm_open + 1e-18}
v_drive_vcm DRIVE_VCM 0 dc 0 ac 1

* OUT HELD AT THE TOP OF ITS RANGE
* The dump follower works only while OUT is high, so its loop is also opened
* with OUT held at VDD - 0.4 V.
.param out_held = 0
v_hold HOLD 0 {vdd - 0.4}
r_hold OUT HOLD {1e12 - out_held * (1e12 - 1)}

.control
set num_threads=1
let pm_ref_deg = 360
let pm_out_deg = 360
let ugf_ref_mhz = 1e6
let ugf_out_mhz = 1e6
let gain_ref_db = 1e6
let gain_out_db = 1e6
let pm_dump_deg = 360
let ugf_dump_mhz = 1e6
let gain_dump_db = 1e6
let pm_vcm_deg = 360
let ugf_vcm_mhz = 1e6
let gain_vcm_db = 1e6
let pm_vcm_source_deg = 0
let pm_vcm_balanced_deg = 0
let pm_vcm_sink_deg = 0
let switch_source_ua = 0
let switch_balanced_ua = 0
let switch_sink_ua = 0
let missed = 0

* Every branch on the dump bus, then every branch on OUT with its load. Each
* loop gain is written for the datasheet's plots.
foreach code 0 255
  foreach trim 0 32 63
    alterparam trim = $trim

    * REFERENCE-DRAIN LOOP
    alterparam ref_open = 1
    alterparam out_open = 0
    reset
    alter vcode dc = $code
    ac dec 40 10 1g
    let loop = -(v(xdut.rd) - v(xdut.vref)) / v(xdut.sense_rd)
    let loop_db = db(loop)
    let loop_phase = cph(loop) * 180 / pi
    let ugf = -1
    meas ac ugf when loop_db = 0 fall = 1
    meas ac phase find loop_phase at = ugf
    meas ac loop_dc find loop_db at = 10
    let margin = 180 + phase
    echo "code $code trim $trim servo_ref: ugf $&ugf Hz, margin $&margin deg, loop gain $&loop_dc dB"
    wrdata loop_servo_ref_{$code}_{$trim}.dat loop_db loop_phase
    if ugf < 0
      let missed = missed + 1
    end
    if margin < pm_ref_deg
      let pm_ref_deg = margin
    end
    if ugf / 1e6 < ugf_ref_mhz
      let ugf_ref_mhz = ugf / 1e6
    end
    if loop_dc < gain_ref_db
      let gain_ref_db = loop_dc
    end

    * SUMMING-NODE LOOP
    alterparam ref_open = 0
    alterparam out_open = 1
    reset
    alter vcode dc = $code
    ac dec 40 10 1g
    let loop = -v(xdut.s) / v(xdut.sense_s)
    let loop_db = db(loop)
    let loop_phase = cph(loop) * 180 / pi
    let ugf = -1
    meas ac ugf when loop_db = 0 fall = 1
    meas ac phase find loop_phase at = ugf
    meas ac loop_dc find loop_db at = 10
    let margin = 180 + phase
    echo "code $code trim $trim servo_out: ugf $&ugf Hz, margin $&margin deg, loop gain $&loop_dc dB"
    wrdata loop_servo_out_{$code}_{$trim}.dat loop_db loop_phase
    if ugf < 0
      let missed = missed + 1
    end
    if margin < pm_out_deg
      let pm_out_deg = margin
    end
    if ugf / 1e6 < ugf_out_mhz
      let ugf_out_mhz = ugf / 1e6
    end
    if loop_dc < gain_out_db
      let gain_out_db = loop_dc
    end
  end
end

* DUMP FOLLOWER LOOP
* Its gain moves with the dump current, so it is opened with every branch on
* the dump bus and with every branch on OUT, OUT held high, and at full scale
* into the next stage.
alterparam trim = 32
alterparam ref_open = 0
alterparam out_open = 0
alterparam dump_open = 1
foreach case 0 1 2
  if $case = 2
    alterparam out_held = 0
  else
    alterparam out_held = 1
  end
  reset
  if $case = 0
    alter vcode dc = 0
  else
    alter vcode dc = 255
  end
  op
  print v(out) v(xdut.sink) i(vout)
  ac dec 40 10 1g
  let loop = -v(xdut.dump) / v(xdut.sense_sink)
  let loop_db = db(loop)
  let loop_phase = cph(loop) * 180 / pi
  let ugf = -1
  meas ac ugf when loop_db = 0 fall = 1
  meas ac phase find loop_phase at = ugf
  meas ac loop_dc find loop_db at = 10
  let margin = 180 + phase
  echo "case $case dump_follower: ugf $&ugf Hz, margin $&margin deg, loop gain $&loop_dc dB"
  wrdata loop_dump_follower_{$case}.dat loop_db loop_phase
  if ugf < 0
    let missed = missed + 1
  end
  if margin < pm_dump_deg
    let pm_dump_deg = margin
  end
  if ugf / 1e6 < ugf_dump_mhz
    let ugf_dump_mhz = ugf / 1e6
  end
  if loop_dc < gain_dump_db
    let gain_dump_db = loop_dc
  end
end

* VCM BUFFER LOOP
* CAL and CRST high hold CMP and the dump bus on VCM. At trims 0 and 63 the
* DAC sits about 16 uA below and above the reference sink, so the buffer
* sources and sinks that current through the reset switch.
* The PSP devices report ids in their own frame after source-drain interchange,
* so the switch current is signed by sdint. It is positive into VCM.
alterparam dump_open = 0
alterparam out_held = 0
alterparam calibrate = 1
alterparam vcm_open = 1
foreach trim 0 32 63
  alterparam trim = $trim
  reset
  alter r_cal resistance = 1e15
  alter r_crst resistance = 1e15
  alter vcode dc = 0
  alter @n.xdut.xbias.xmpb.nsg13_lv_pmos[mult] = 1e-9
  ac dec 40 10 1g
  let switch = @n.xdut.xcomparator.xmnrs.nsg13_lv_nmos[sdint] * @n.xdut.xcomparator.xmnrs.nsg13_lv_nmos[ids] - @n.xdut.xcomparator.xmprs.nsg13_lv_pmos[sdint] * @n.xdut.xcomparator.xmprs.nsg13_lv_pmos[ids]
  let switch_ua = switch * 1e6

  * XMPB, scaled down, still sees the bench device's bias, so their currents
  * per unit of mult must agree unless the two devices differ.
  let input_ratio = @n.xvcm_input.nsg13_lv_pmos[ids] / @n.xdut.xbias.xmpb.nsg13_lv_pmos[ids]
  let loop = -v(xdut.vcm) / v(sense_vcm)
  let loop_db = db(loop)
  let loop_phase = cph(loop) * 180 / pi
  let ugf = -1
  meas ac ugf when loop_db = 0 fall = 1
  meas ac phase find loop_phase at = ugf
  meas ac loop_dc find loop_db at = 10
  let margin = 180 + phase
  echo "trim $trim vcm_buffer: switch $&switch_ua uA into VCM, ugf $&ugf Hz, margin $&margin deg, loop gain $&loop_dc dB"
  wrdata loop_vcm_buffer_{$trim}.dat loop_db loop_phase
  if ugf < 0
    let missed = missed + 1
  end
  * an input device unlike XMPB would measure another loop
  if abs(input_ratio * 1e-9 - 1) > 0.01
    echo "trim $trim vcm_buffer: bench input device carries $&input_ratio times XMPB"
    let missed = missed + 1
  end
  if $trim = 0
    let switch_source_ua = switch_ua
    let pm_vcm_source_deg = margin
  end
  if $trim = 32
    let switch_balanced_ua = switch_ua
    let pm_vcm_balanced_deg = margin
  end
  if $trim = 63
    let switch_sink_ua = switch_ua
    let pm_vcm_sink_deg = margin
  end
  if margin < pm_vcm_deg
    let pm_vcm_deg = margin
  end
  if ugf / 1e6 < ugf_vcm_mhz
    let ugf_vcm_mhz = ugf / 1e6
  end
  if loop_dc < gain_vcm_db
    let gain_vcm_db = loop_dc
  end
end

* A crossing that was not found voids the margins.
if missed > 0
  let pm_ref_deg = 0
  let pm_out_deg = 0
  let pm_dump_deg = 0
  let pm_vcm_deg = 0
end

echo "pm_ref_deg = $&pm_ref_deg"
echo "pm_out_deg = $&pm_out_deg"
echo "ugf_ref_mhz = $&ugf_ref_mhz"
echo "ugf_out_mhz = $&ugf_out_mhz"
echo "gain_ref_db = $&gain_ref_db"
echo "gain_out_db = $&gain_out_db"
echo "pm_dump_deg = $&pm_dump_deg"
echo "ugf_dump_mhz = $&ugf_dump_mhz"
echo "gain_dump_db = $&gain_dump_db"
echo "pm_vcm_deg = $&pm_vcm_deg"
echo "ugf_vcm_mhz = $&ugf_vcm_mhz"
echo "gain_vcm_db = $&gain_vcm_db"
echo "pm_vcm_source_deg = $&pm_vcm_source_deg"
echo "switch_source_ua = $&switch_source_ua"
echo "pm_vcm_balanced_deg = $&pm_vcm_balanced_deg"
echo "switch_balanced_ua = $&switch_balanced_ua"
echo "pm_vcm_sink_deg = $&pm_vcm_sink_deg"
echo "switch_sink_ua = $&switch_sink_ua"
.endc
.end
