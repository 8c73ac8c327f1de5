Bietra model parameters: IB and the summing-node current against the trim
.include $ROOT/benches/include/reference.spice
.include $ROOT/model/benches/code_lines.spice

* BIAS, LINEAR MIRROR AND SERVOS
* The ammeters read M1's current (IB, which the bias legs sink from RD) and
* M2's (the current into the summing node S). The servos take the core's
* parameters, since the output stage sizes set their offsets.
xbias VDD 0 IREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 CAL RD_LEGS VREF NB VNB VNC VCM bias
vm1 RD RD_LEGS 0
xmirror VDD VG RD S_M2 mirror
vm2 S_M2 S 0
xservo_ref VDD 0 RD VREF VG NB servo cc_width=14u sink_units=5 mout_fingers=8
xservo_out VDD 0 VREF S VCAS NB servo cc_width=33u sink_units=3 mout_fingers=5

* COMPARATOR
* The bias cell's next stage on VNB, VNC and VCM. At fast the comparator's
* gates on VNB draw about 30 nA, which the IREF branch then lacks,
* so IB falls 0.4 % with the comparator in place. CMP is held at the level
* that the first operating point gives VCM, where a decision weighs the DAC
* against the sink, and the source reads what the comparator draws there: the
* sink with the leakage of the clamps and the reset switch.
xcomparator VDD 0 CMP VNB VNC VCM CAL CRST CSTB CMPO comparator
vcmp CMP 0 {0.4 * vdd}
r_crst 0 CRST 1k
r_cstb 0 CSTB 1k
c_cmpo CMPO 0 20f

* LOAD ON S AND VCAS
* The array and its cascodes, every branch on OUT. The next stage and the
* dump follower hold OUT and the dump bus in the core; here sources hold them
* at a mid-range level, which M2's current does not depend on.
xarray S X0 X1 X2 X3 X4 X5 X6 X7 X8 X9 X10 X11 X12 0 unit_array
xcells VDD 0 VCAS X0 X1 X2 X3 X4 X5 X6 X7 X8 X9 X10 X11 X12
+ T0 T1 T2 T3 T4 T5 T6 B16 L0 L1 L2 L3 CAL OUT DUMP SELECT SINK current_cells
vout OUT 0 {0.4 * vdd}
vdump DUMP 0 {0.4 * vdd}
r_select SELECT 0 1meg

* TRIM AND CAL THROUGH 1K
* vstate steps through nine states, each turning one more trim bit on: t = 0,
* 1, 3, 7, 15, 31 and 63 in calibration (half step off), then t = 63 and 32 in
* normal mode. A DC sweep carries the operating point from one state to the
* next, which converges where a jump of several bits needs gmin stepping.
vstate state 0 0
b_trim0 drive_trim0 0 v = v(state) > 0.5 && v(state) < 7.5 ? {vdd} : 0
b_trim1 drive_trim1 0 v = v(state) > 1.5 && v(state) < 7.5 ? {vdd} : 0
b_trim2 drive_trim2 0 v = v(state) > 2.5 && v(state) < 7.5 ? {vdd} : 0
b_trim3 drive_trim3 0 v = v(state) > 3.5 && v(state) < 7.5 ? {vdd} : 0
b_trim4 drive_trim4 0 v = v(state) > 4.5 && v(state) < 7.5 ? {vdd} : 0
b_trim5 drive_trim5 0 v = v(state) > 5.5 ? {vdd} : 0
b_cal drive_cal 0 v = v(state) < 6.5 ? {vdd} : 0
r_trim0 drive_trim0 TRIM0 1k
r_trim1 drive_trim1 TRIM1 1k
r_trim2 drive_trim2 TRIM2 1k
r_trim3 drive_trim3 TRIM3 1k
r_trim4 drive_trim4 TRIM4 1k
r_trim5 drive_trim5 TRIM5 1k
r_cal drive_cal CAL 1k

.option klu

.control
set num_threads=1
alter vcode dc = 255
op
let level = v(vcm)
alter vcmp dc = $&level
dc vstate 0 8 1
let sink = -i(vcmp)[0]
let level_vcm = v(vcm)[0]
let level_cmp = v(cmp)[0]
echo "comparator sink $&sink vcm $&level_vcm cmp $&level_cmp" 
let state = 0
while state < 9
  let m1 = i(vm1)[state]
  let m2 = i(vm2)[state]
  let reference = i(viref)[state]
  let level_s = v(s)[state]
  let level_vcas = v(vcas)[state]
  let level_rd = v(rd)[state]
  let level_nb = v(nb)[state]
  echo "state $&state ib $&m1 is $&m2 iref $&reference vs $&level_s vcas $&level_vcas vrd $&level_rd nb $&level_nb"
  let state = state + 1
end
.endc
.end
