Bietra supply current of each block at code 255 in normal mode
.include $ROOT/benches/include/core_bench.spice
.include $ROOT/benches/include/code_static.spice
.include $ROOT/spice/bietra_core.spice

* The core's wiring with every block on its own supply, each reached from
* VDD through an ammeter. It repeats spice/bietra_core.spice, so the deck
* also runs that core on a supply of its own and prints the difference,
* which must be zero.
.subckt bietra_core_split VDD VSS IREF OUT
+ T0 T1 T2 T3 T4 T5 T6 B16 L0 L1 L2 L3
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 CAL CRST CSTB CMPO
v_bias VDD VDD_BIAS 0
v_mirror VDD VDD_MIRROR 0
v_servo_ref VDD VDD_SERVO_REF 0
v_servo_out VDD VDD_SERVO_OUT 0
v_cells VDD VDD_CELLS 0
v_follower VDD VDD_FOLLOWER 0
v_comparator VDD VDD_COMPARATOR 0
xbias VDD_BIAS VSS IREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 CAL RD VREF NB VNB VNC VCM bias
xmirror VDD_MIRROR VG RD S mirror
xservo_ref VDD_SERVO_REF VSS RD VREF VG NB servo cc_width=14u sink_units=5 mout_fingers=8
xservo_out VDD_SERVO_OUT VSS VREF S VCAS NB servo cc_width=33u sink_units=3 mout_fingers=5
xarray S X0 X1 X2 X3 X4 X5 X6 X7 X8 X9 X10 X11 X12 VSS unit_array
xcells VDD_CELLS VSS VCAS X0 X1 X2 X3 X4 X5 X6 X7 X8 X9 X10 X11 X12
+ T0 T1 T2 T3 T4 T5 T6 B16 L0 L1 L2 L3 CAL OUT DUMP CMP SINK current_cells
xfollower VDD_FOLLOWER VSS OUT SINK NB DUMP CAL dump_follower
xcomparator VDD_COMPARATOR VSS CMP VNB VNC VCM CAL CRST CSTB CMPO comparator
.ends bietra_core_split

* DUT AND NEXT STAGE
xdut VDD 0 IREF OUT T0 T1 T2 T3 T4 T5 T6 B16 L0 L1 L2 L3
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 CAL CRST CSTB CMPO bietra_core_split
vout OUT load 0
xload load load 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1

* CORE AS BUILT
* Its own supply, reference copy and next stage. The code and trim lines are
* shared, since both cores take them at inverter gates.
vdd_check VDD_CHECK 0 {vdd}
xref_check REFOUT_CHECK REFGATE REFSUPPLY REFSUPPLY sg13_lv_pmos w=4u l=4u ng=1 m=1
c_iref_check REFOUT_CHECK 0 0.2p
viref_check REFOUT_CHECK IREF_CHECK 0
xcheck VDD_CHECK 0 IREF_CHECK OUT_CHECK T0 T1 T2 T3 T4 T5 T6 B16 L0 L1 L2 L3
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 CAL CRST CSTB CMPO_CHECK bietra_core
c_cmpo_check CMPO_CHECK 0 20f
vout_check OUT_CHECK load_check 0
xload_check load_check load_check 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1

.control
set num_threads=1
alter vcode dc = 255

* A failed operating point would fall back to a transient one without a
* word, so the currents are read at the end of a transient.
tran 10n 10u
meas tran bias_a avg i(v.xdut.v_bias) from = 8u to = 10u
meas tran mirror_a avg i(v.xdut.v_mirror) from = 8u to = 10u
meas tran servo_ref_a avg i(v.xdut.v_servo_ref) from = 8u to = 10u
meas tran servo_out_a avg i(v.xdut.v_servo_out) from = 8u to = 10u
meas tran cells_a avg i(v.xdut.v_cells) from = 8u to = 10u
meas tran follower_a avg i(v.xdut.v_follower) from = 8u to = 10u
meas tran comparator_a avg i(v.xdut.v_comparator) from = 8u to = 10u
meas tran total_a avg i(vdd) from = 8u to = 10u
meas tran output_a avg i(vout) from = 8u to = 10u
meas tran reference_a avg i(viref) from = 8u to = 10u
meas tran check_a avg i(vdd_check) from = 8u to = 10u

let bias_ua = bias_a * 1e6
let mirror_ua = mirror_a * 1e6
let servo_ref_ua = servo_ref_a * 1e6
let servo_out_ua = servo_out_a * 1e6
let current_cells_ua = cells_a * 1e6
let dump_follower_ua = follower_a * 1e6
let comparator_ua = comparator_a * 1e6
let idd_ua = -total_a * 1e6
let out_ua = output_a * 1e6
let iref_ua = reference_a * 1e6
let core_ua = -check_a * 1e6
let wiring_error_ua = abs(idd_ua - core_ua)

echo "bias_ua = $&bias_ua"
echo "mirror_ua = $&mirror_ua"
echo "servo_ref_ua = $&servo_ref_ua"
echo "servo_out_ua = $&servo_out_ua"
echo "current_cells_ua = $&current_cells_ua"
echo "dump_follower_ua = $&dump_follower_ua"
echo "comparator_ua = $&comparator_ua"
echo "idd_ua = $&idd_ua"
echo "out_ua = $&out_ua"
echo "iref_ua = $&iref_ua"
echo "core_ua = $&core_ua"
echo "wiring_error_ua = $&wiring_error_ua"
.endc
.end
