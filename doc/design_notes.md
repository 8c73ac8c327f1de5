# Design notes

Each design failure that we met while building the first cut, with its cause and the fix. Figures name the bench and corner that showed them; all are schematic.

## Linearity sweep

- **Every code step of the DC sweep fell back to gmin stepping.** One 256-code DC sweep of the core took 3 min 55 s of one core at tt, about 700 Newton iterations a code. We reduced the deck step by step. The current cells alone, with S and VCAS held by sources, still failed at every step, and so did a single L0 step with the steering gates driven ideally. One branch alone converged, and so did the whole array with DUMP held by a source. A 0.6 V gate step converged in 21 iterations where the full 1.2 V step failed. The cause is the kit's MOS model, which has no voltage limiting: linearised at the old state, the switch that turns off predicts far more current change than it carries, so its source node overshoots above VDD, the cascode conducts backwards, and the error spreads over the dump bus to all 13 branches. Make-before-break drivers (cross-coupled NOR pairs) did not help, because in DC there is no order of events. The fix is in the bench. The lines step through the codes as a transient staircase with 1 ns edges every 10 us, and each code is read 5 us after its edge, where the steps have grown to microseconds and the solution is the DC one. The edges carry no measurement, so the bench loosens trtol to 300 and chgtol to 1e-12. The staircase took 34 s at tt (signoff sim, one core) and agreed with the DC sweep within 0.002 LSB at every code. KLU in place of Sparse 1.3 then brought it to 28 s with the extracted array, with the same figures.
- **A staircase from dac_bridge outputs stopped with "timestep too small".** XSPICE bridges set no breakpoint at the start of an edge, so a step of microseconds jumped over a whole 1 ns edge. The lines are PWL sources written by `benches/linearity_codes.py`, whose corners are breakpoints.
- **The OUT = 0 V sweep lost its operating point at ff, 1.08 V, 85 C.** It stopped at code 152 with the DC sweep. The staircase converged there at every code (linearity_out, 75 s for both sweeps).

- **The staircase against DC.** `make dc_check` runs the staircase and DC operating points of the core at codes 0, 1, 15, 16, 31, 32, 127, 128, 224 and 255 at the four corners (`signoff sim benches/crossings.toml dc_check --corner tt,slow,slow_hot,fast --samples 0 -j 2`, 1 min 51 s wall, 2026-12-24, on the reworked calibration path). The largest difference is 0.0016, 0.0017, 0.0017 and 0.0006 LSB at tt, slow, slow_hot and fast, each at code 1; the other nine codes agree within 5e-5 LSB. A DC point that falls back to a transient operating point fails the run, because ngspice reports success for it.

## Dump follower

- **Mid-scale INL of 1.42 LSB with OUT at VDD - 0.4 V (ff, wcs passives, 1.32 V, 85 C).** The OUT-side cascodes keep 0.4 V - (VDD - VREF) - V_R of VDS, 0.106 V or 3.4 UT at that crossing, so they need about 1.5 mV more VSG than the dump-side ones, whose drains sat near 0.4 V. Every OUT-side branch lost 2%. The dump follower now holds the dump bus at V(OUT) and the dump-side switches are as wide as the OUT-side ones, so both sides of every pair see one drain voltage. The INL at the top of the OUT range fell to 0.16 LSB at that crossing and 0.05 LSB at slow_hot (from 1.04).
- **Sensing SINK left the select switch drop in the match.** At slow_hot, code 0, the transmission gate between DUMP and SINK dropped 17 mV at 64 uA, which gave 0.35 LSB at OUT = VDD - 0.4 V. The follower senses the dump bus through its own SENSE port, and the INL fell to 0.05 LSB.
- **Open follower loop in calibration.** With the dump bus on CMP, the loop is open. Should OUT sit above VCM at that time, the OTA would turn MF off and SINK would rise until the terminator's cascode left saturation, which moves the ladder's division in the one measurement that the trim rests on. A CAL-driven switch now holds the OTA output at VSS, so SINK rests at one VSG of MF (0.41 V at slow) and the terminator keeps its 0.249 uA.
- **A floor on the dump side at OUT = 0 V.** SINK cannot go below one VSG of MF (0.3 to 0.55 V with the dump current), so with OUT at 0 V the dump-side cascodes have less VDS than the OUT-side ones. That leaves 0.21 LSB of INL at slow, against 0.05 at slow_hot and 0.02 at tt.

## Servo and mirror

- **Servo_ref loop gain read about +3.5 dB, flat.** The first loop-gain bench opened servo_ref at INP only. VREF is a high-impedance rppd drop and follows RD through Rsh, so the INN path closed a second, positive loop. The stability benches now open both inputs, hold INN's gate at AC ground and take the loop as -(v(RD) - v(VREF)) / v(INP).
- **Op-amp DC gain 56 to 59 dB.** The NMOS output conductance at low VDS dominated (gds/I of 0.4 to 0.7 per volt at L = 1 to 2 um). The input pair went to L = 12 um and the output sink to L = 4 um, which gives 62 to 64 dB. At slow_hot, t = 63 the gain is still 56 dB because VG sits at 0.18 V and the sink leaves saturation.
- **Input-pair VDS margin 41 mV at slow** with a longer PMOS load. The load went back to 16u/1u in weak inversion (87 mV margin).
- **Servo_ref had 59.3 deg at slow and crossed at 0.77 MHz at fast.** MOUT's gate capacitance at L = 1 um loaded the first stage. At L = 0.5 um, with the Miller capacitor at l = 11 um (0.20 pF for servo_ref, 0.55 pF for servo_out), slow has 64.8 deg and fast crosses at 0.84 MHz (crossings record, loops at both supply ends).
- **Servo_ref's sink left saturation at ss_bcs_hot.** With VG at 0.22 V and VDsat 0.18 V the loop gain fell to 22 dB in the block bench. MSINK now takes its gate from a diode of its own fed from one NB unit, and runs at a quarter of its former current density (VDsat 0.145 V). At trim 63 VG reaches 0.15 V, the floor that the architecture's budgets set, so there is no more room to win there.
- **One Miller capacitor could not serve both loops.** Servo_out drives about 6 pF of cascode gates and needs 0.6 pF; servo_ref needs 0.22 pF or less to keep its crossover above 0.8 MHz at slow_hot. The servo cell has a `cc_width` parameter (default 33u for servo_out); the core passes 12u to servo_ref.

## Bias and comparator

- **Clamps never turned on.** The current copies in the clamp gain stages were off by the kit's narrow-width effect (a single 11 um finger copied a 2 um diode 10.4 times instead of 5.5) and by DIBL in L = 1 um PMOS mirrors. Copies now use equal finger widths and L = 2 um PMOS.
- **Clamp gate stuck at 0.15 V, 135 nA of leakage.** The long offset sink could not pull the gate node down in triode. A short sink (L = 0.5 um) brought the leakage at VCM to about 5 nA at tt. At fast, 85 C it was still 349 nA, which the calibration rework below brought to 19 nA.
- **VCM buffer at 38.6 deg while sourcing 16 uA at fast.** Its second stage ran at 24 uA, and sourcing 16 uA through the reset switch left MNCS with 6.7 to 8 uA, which put the output pole, loaded by CMP and the dump bus, near the crossover. The second stage now runs at 48 uA with a 1.4 pF Miller capacitor. The loop closes inside the bias cell, so the stability bench opens it by scaling XMPB to nothing and driving an equal bench device on its drain and source through the usual break, and it voids the run if their currents differ by more than 1 %. The buffer draws 24 uA more, in calibration only.
- **Reference sink 5% high 1 us after CAL rises.** Its 255 units release gate charge onto VNB, which carries about 55 pF on 8 uA. The logic keeps CAL high through reset, so the sink has settled long before the first decision; the comparator bench still shows 120 to 440 nA of error on a decision made 1 us after CAL rises.
- **Floating nodes while CAL is low.** CMP, the clamp tails and gates, the latch tail and the VCM buffer were held only by leakage in normal mode. Besides being a poor off state, they made almost every DC sweep point fall back to gmin stepping. Each is now pulled to a rail by a small switch while CAL is low.

## Calibration on the real circuit

The comparator and the trim search were first judged on benches that idealised them: the comparator bench fed CMP from an ideal source with 0.2 pF for the dump bus, and the trim-search bench decided each trial from the sign of the reset-switch current at an operating point. Both now run the whole core (`benches/comparator.sp`, `benches/trim_search.sp`). The figures below are design-time runs of those benches with `signoff sim signoff/bietra.toml BENCH --corner NAME`, schematic with the extracted array, unless a line says otherwise.

- **The dump bus tripled the comparator's sensitivity to latch offset.** With CAL high the dump bus carried 3.0 pF at tt and 4.5 pF at fast beside the comparator's own 2.5 pF integration capacitor. An integration slope of a known excess in the core gave 7.5 pF on CMP at tt and 8.6 pF at fast, and the core bench gave -210 and +166 nA of trip point at fast for -10 and +10 mV on the latch input, against +/-127 nA. Most of the dump bus was the channel of the dump-side steering switches, 4 um per LSB at L = 0.3 um, which sit near threshold with the bus at VCM. The integration capacitor is gone, and the steering switches on both sides are 1 um per LSB at L = 0.13 um. CMP now carries about 2 pF, and the trip point with 10 mV on the latch lies between -41 and +79 nA over the four corners. The INL with OUT at its extremes fell from 0.21 to 0.15 LSB at slow.
- **The clamps leaked 349 nA at fast, and the comparator bench hid it.** At ff, 85 C the lv NMOS leaks about 8 nA per um of width at VGS = 0 almost whatever its length between 0.5 and 2 um, and the 8 um NMOS clamp sat at 28 mV of VGS. On the PMOS side the NMOS copy leaked 52 nA into the PMOS diode, which left the PMOS clamp at 0.18 V of VSG. The old bench measured the sink with the clamps in place, so their net current counted as sink. At L = 0.13 um the same NMOS leaks a tenth as much (2 nA for 2 um at VGS = 0, fast), so the NMOS clamp, its diode and the copy went to minimum length, and a 1u/8u PMOS bleed now holds GP at VDD until the copy passes a few hundred nA. The clamps leak 19 nA in sum and 11.7 nA net at fast, 0.02 % of full scale, and the core bench counts that net current in the trip point.
- **The clamp loops oscillated once CMP was light.** With 2 pF on CMP, the lower clamp rang at about 25 MHz through the whole 500 ns of integration at slow, and its loop gain, opened at the clamp gate in a copy of the comparator netlist (design-time run, not kept as a bench), gave -8 to +24 deg of margin at slow and 18 to 38 deg at fast, at crossovers of 18 to 63 MHz. The lower loop has two inner nodes (GL and GP) whose poles fall with the clamp current. The clamp tails went from 30 to 16 uA, their offset sinks from 12 to 6 uA, the lower pair to 9u/0.25u and its mirrors to short devices. The same run then gave 63 to 89 deg for the lower loop and 69 to 98 deg for the upper one over the four corners, with 16 uA held within 99 mV at slow. The ringing also cost the simulator: the trim search at slow took 8,534 time points before and 5,561 after.
- **The CMP select switch stopped passing 70 mV above VCM at cold ss.** The NMOS select switch between the dump bus and CMP, with its gate at 1.08 V and its source near 0.5 V, ran out of overdrive at slow. A sweep of V(CMP) in the core showed the DAC current collapsing from 63 to 22 uA between 0.50 and 0.55 V, with servo_out driving VCAS to 0 V, while the old clamps let CMP reach VCM + 90 mV. This was in the circuit before the dump bus was lightened. A 40u/0.13u PMOS now sits beside it, and the DAC holds its current with the cascodes in saturation up to CMP = 0.7 V at slow.
- **Full scale settled for 3.5 us after DONE.** When CAL fell, the reference sink's cascode turned off and the channel of its 255-unit bottom device (about 25 pF of gate on VNB) pulled VNB down by 16 mV, so IB and full scale came back 9 % low and took 3.5 us to settle within 0.1 % at fast. The sink's gate is now its own net, passed to VNB by an NMOS switch in calibration and held at VSS otherwise, so CAL falling leaves VNB alone and full scale settles within 1 us of the code reaching the lines. The charge is paid when CAL rises instead, during reset.
- **A second analysis restarts the co-simulator without its ports.** The first trim-search bench with the logic in d_cosim read the untrimmed full scale from an operating point after the transient, and ngspice reported "mismatched XSPICE/co-simulator input counts: 24/0". Pulling the trim lines back to t = 32 after the search instead stopped the transient with "timestep too small" in 7 of 40 samples at slow, each time at a jump that flipped all six lines (31 to 32). The bench now holds TRIM5 and every code line high in the operating point with `.ic`, while the logic's bridges sit at 0 V, so the first point of the transient is the sample's untrimmed full scale at t = 32 and code 255 in normal mode. It agreed with the pulled-back reading within 0.01 % at slow and fast.
- **Trim search cost.** The search through the latch runs 17.5 us of the whole core with the logic, about 5,000 time points, 36 to 50 s of one core a sample against 9 s for the operating-point search it replaced. Over 40 samples at slow and fast the run took 51 CPU minutes (`signoff sim signoff/bietra.toml trim_search --corner slow,fast --samples 40 -j 6`, 9 min wall).

## Array and steering

- **Total stuck at 45 uA at slow.** The first 10 um dump-select NMOS dropped 0.34 V at cold ss and pushed the dump-side cascodes into triode. The select switches went to 40 um and the dump load to 20u/0.5u.
- **Common-gate steering defeated the DC solver.** The first cut drove the on gates of the steering switches to replica levels (VDD - 0.43 V and VDD - 0.49 V drains) so that every switch worked as a second cascode. It measured well (0.28 LSB at the OUT extremes at tt), but every code step of a DC sweep then failed Newton and fell back to gmin stepping, and slow_hot still showed 0.85 LSB. We went back to gates driven to VSS and recovered most of the linearity by narrowing the dump-side switches and widening the cascodes (see the design review, case 7).
- **19.7 LSB of error at fast, OUT = VDD - 0.4 V.** With switch wells tied to their sources, the OUT-side drain junction of every off switch on the dump side was forward biased once OUT rose above that branch's drain. All switch wells now sit on VDD.

## Logic and testbenches

- **Doubled clock edges in d_cosim.** An adc_bridge with an unknown band between two thresholds passes 0 to x to 1, which Icarus counts as two rising edges, so the search ran twice as fast. The bridges have one threshold at VDD / 2.
- **Two Icarus instances cannot share one ngspice.** The bus master of the system testbench was first a second d_cosim instance; libvvp refuses a second simulation. RST_N and the bus now come from a d_source vector file written by `benches/system_bus.py`.
- **IREF pin current is not 8 uA.** The testbench reference has 10 MOhm of output resistance to VDD, so about 70 nA more flows into the pin. The first system run reported 0.69% of full-scale error that was really the bench's reference. Every bench now measures the pin current and judges full scale against it.
- **Operating point lost at the IREF pin (fast, sample 11).** The first sign-off run modelled the chip's reference as an ideal 8 uA source with 10 MOhm in parallel. When gmin stepping, source stepping and the transient fallback all failed at one code, that source drove the pin far above VDD and the run gave no value. The testbenches now take IREF from a PMOS mirror on its own supply, which cannot pull the pin above it; the same sample then converged (DNL 0.14 LSB, INL 0.20 LSB).
- **ngspice control language.** `>` inside `let` is output redirection (use `gt`, `ge`), and vectors made before an analysis vanish with its plot unless they are kept as scalars or elements.

## Stability

- **The margins did not move with OUT's capacitance.** The first stability bench opened the servo loops at code 0 only, where every OUT-side switch is off and OUT is not connected to the core at all, so 0, 5 pF and 1 nF gave identical margins. The bench now opens each loop at code 0 and at code 255. At code 255 with the next-stage load, 5 pF moved servo_out's margin by 0.08 deg and servo_ref's by 0.02 deg at tt (signoff sim stability --corner tt). Neither loop passes through OUT: the cascodes, regulated by servo_out, isolate S from their drains, and OUT reaches VCAS only through the cascodes' drain-gate capacitance. The dump follower senses OUT at a gate, and the path from SINK back to OUT runs through the cascodes' output conductance, far below unity.

## Unit array layout

- **The array's row was judged on the schematic.** Its first bench ran the array through current_cells, which has no layout, so signoff held the row to the schematic. The bench now carries its own cascodes of current_cells' sizes.
- **A nominal weight error of 6e-9 LSB.** With identical units and proportional cascodes the division is exact, so a nominal row judges nothing. The row runs over 40 fixed-seed samples at tt, slow and fast.
- **The trim search slowed down with the extracted array.** Its 62 dummy units and 573 capacitors raised a slow sample from 18 to 24 s. KLU brought it to 14 s with the same decisions.

## Model

The model bench (`model/benches/model_bench.py`) takes every parameter from block decks at the corner that signoff gives it: bias with the mirror, both servos and the comparator (IB at each trim state, M2 against M1, the reference sink), the array with current_cells and an ammeter in every branch (weights, each side's drain characteristic, leakage), the dump follower with its select switch fed by the array's own branches, and the next stage. It runs no core for a parameter, and compares the model's INL with the core's 256-code sweep.

- **A model of weights and one output conductance captured a tenth of the bow.** The first model took each branch's current alone into the next stage and the full-scale slope against V(OUT). Its agreement was 0.18 LSB at slow. The servo holds the total at the summing node, so the slope says nothing about how the total divides between OUT and the dump bus, and that split is what moves.
- **A model fitted to the core judged nothing.** The next model fitted its steering curve and dump floor to sweeps of the whole core, the same core that it was compared with, and agreed within 0.006 to 0.054 LSB. The parameters now come from the blocks, and each branch takes I_S W_k f(V_k) / sum of W_j f(V_j) over all 13 branches, where f is the measured drain characteristic of a steering pair on that branch's side.
- **Fitted curves missed the slow bow.** Analytic steering curves, and a rounded-maximum follower fitted to five codes, gave 0.04 to 0.09 LSB at slow, because at codes 32 and 128 the follower tracks OUT at about half gain over 0.4 to 0.6 V. The model now interpolates the measured block curves, and the follower is swept at nine codes (0.017 LSB at slow).
- **The model bowed at fast where the transistors do not.** Curves taken from the OUT and dump source currents carried up to 32 nA of junction leakage. They come from the branch ammeters now, and the leakage is a term of its own.
- **Full scale was 0.36 % high at fast.** At 85 C the comparator's gates on VNB draw about 30 nA, which the IREF branch then lacks, so the bias deck carries the comparator as its real load.
- **The next stage followed a square law 30 to 50 mV off.** Its law is now V = VT + S ln(exp(sqrt(I/I0)) - 1), within 2 to 3 mV, and lives once, in `model/benches/next_stage.sv`.
- **Agreement over mismatch samples means nothing now.** The block decks and the core's sweep draw their mismatch separately, so one sample compares two unrelated draws (0.18 to 0.45 LSB over 40 samples at slow). The row is judged on nominal devices, and the model mismatch record draws its own sigmas.

## Logic flow

- **Global density items on the block alone.** The kit's KLayout deck reports 15 items of its density and fill-coverage rules (Metal1 to Metal5, TopMetal1 and TopMetal2, active and gate-poly fill) on the 127 um block. The flow's own fill left 13, so we kept the run without it. These rules are met by the chip's fill over the whole die. The flow bench leaves their items out of flow_violations, prints their number on a note line, and the exclusion stands as the row flow_chip_density in `signoff/pending`. Every other rule is counted.
- **The logic draws no current in d_cosim.** Its power comes from the flow instead: OpenROAD's report_power on the routed block at the typical Liberty (1.2 V, 25 C), with activities set in `flow/power.tcl`. It gives 2.79 uW (2.32 uA) in normal use and 4.37 uW (3.64 uA) with the trim search running (`signoff sim signoff/bietra.toml flow`, 2026-12-24). The figures are vectorless, from those activities rather than a simulated search.

## Open

- **Servo_ref crossover** is 0.78 MHz at ff_low_hot and 0.70 MHz at ss_bcs_hot, under the 0.8 MHz that one-cycle settling after a 12.5 % step asks for, because M1's gain from VG is lowest there. Raising it costs margin at slow. The trim settles at both crossings (crossings record).
- **Clamp levels** reach 105 mV above VCM for 16 uA at slow_hot, 5 mV outside the 100 mV window. The dump side now stays in compliance up to 0.25 V above VCM at slow, so the window is no longer what limits the DAC.
- **The reset switch at cold ss** carries only 7.8 uA of a 16 uA excess while CRST is high, because both its devices barely conduct at mid-rail at 1.08 V and -40 C. CMP then sits up to 75 mV from VCM at the release and the clamp takes the rest. Decisions at that excess are far from the trip point and come out right; the VCM buffer's 16 uA case is not reached there.
- **The model record draws no comparator offset.** The comparator_offset row puts the trip point within -62 and +57 nA over every corner and crossing with 10 mV on the latch, against the 127 nA that 0.2 % of full scale allows.
