* Bietra analog core, digital lines as ports

.subckt bietra_core VDD VSS IREF OUT
+ T0 T1 T2 T3 T4 T5 T6 B16 L0 L1 L2 L3
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 CAL CRST CSTB CMPO

* BIAS AND LINEAR MIRROR
* The reference-drain loop sees a 4 to 5 times larger plant gain, so its
* Miller capacitor is smaller than servo_out's. Its output stage drives only
* the mirror gates but crosses up to 7 MHz at cold, so it keeps two sink units
* more than servo_out for the output pole. Every bench that instantiates the
* servos passes these same parameters.
xbias VDD VSS IREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 CAL RD VREF NB VNB VNC VCM bias
xmirror VDD VG RD S mirror
xservo_ref VDD VSS RD VREF VG NB servo cc_width=14u sink_units=5 mout_fingers=8
xservo_out VDD VSS VREF S VCAS NB servo cc_width=33u sink_units=3 mout_fingers=5

* ARRAY AND STEERING
xarray S X0 X1 X2 X3 X4 X5 X6 X7 X8 X9 X10 X11 X12 VSS unit_array
xcells VDD VSS VCAS X0 X1 X2 X3 X4 X5 X6 X7 X8 X9 X10 X11 X12
+ T0 T1 T2 T3 T4 T5 T6 B16 L0 L1 L2 L3 CAL OUT DUMP CMP SINK current_cells
* The follower senses the dump bus itself, so the select switch drop stays out
* of the match between the two sides of every steering pair.
xfollower VDD VSS OUT SINK NB DUMP CAL dump_follower

* CALIBRATION
xcomparator VDD VSS CMP VNB VNC VCM CAL CRST CSTB CMPO comparator

.ends bietra_core
