# Design notes

Each design failure that we met while building the first cut, with its cause and the fix. Figures name the bench and corner that showed them; all are schematic.

## Linearity sweep

- **Every code step of the DC sweep fell back to gmin stepping.** One 256-code DC sweep of the core took 3 min 55 s of one core at tt, about 700 Newton iterations a code. We reduced the deck step by step. The current cells alone, with S and VCAS held by sources, still failed at every step, and so did a single L0 step with the steering gates driven ideally. One branch alone converged, and so did the whole array with DUMP held by a source. A 0.6 V gate step converged in 21 iterations where the full 1.2 V step failed. The cause is the kit's MOS model, which has no voltage limiting: linearised at the old state, the switch that turns off predicts far more current change than it carries, so its source node overshoots above VDD, the cascode conducts backwards, and the error spreads over the dump bus to all 13 branches. Make-before-break drivers (cross-coupled NOR pairs) did not help, because in DC there is no order of events. The fix is in the bench. The lines step through the codes as a transient staircase with 1 ns edges every 10 us, and each code is read 5 us after its edge, where the steps have grown to microseconds and the solution is the DC one. The edges carry no measurement, so the bench loosens trtol to 300 and chgtol to 1e-12. The staircase took 34 s at tt (signoff sim, one core) and agreed with the DC sweep within 0.002 LSB at every code. KLU in place of Sparse 1.3 then brought it to 28 s with the extracted array, with the same figures.
- **A staircase from dac_bridge outputs stopped with "timestep too small".** XSPICE bridges set no breakpoint at the start of an edge, so a step of microseconds jumped over a whole 1 ns edge. The lines are PWL sources written by `benches/linearity_codes.py`, whose corners are breakpoints.
- **50 ns staircase edges lost the operating point in some samples.** ngspice cuts the time step to a tenth of a breakpoint's spacing at every edge, so a 1 ns edge costs about 17 steps before the step reaches microseconds. With 50 ns edges the nominal sweep at slow took 24.7 s against 33.5 s with every code within 3e-5 LSB, and fast gave the same figures (one thread each, 2026-12-24). A clean-clone CI run of that change then stopped with "timestep too small" in 11 of the 160 mismatch sweeps (first at tt sample 17, on VNB) and in linearity_out at slow (on the reference's gate), so the edges are back at 1 ns. We have not found why a slower edge fails there.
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
- **One Miller capacitor could not serve both loops.** Servo_out drives about 6 pF of cascode gates and needs 0.6 pF; servo_ref needs 0.22 pF or less to keep its crossover above 0.8 MHz at slow_hot. The servo cell has a `cc_width` parameter (default 33u for servo_out), and the core passes servo_ref its own value (14u since the supply-current change below).

## Supply current

The system bench gave 149.5 uA at code 255 at tt on the previous sizes, and the project now holds it to 125 uA there (row supply_current_budget). `make block_supply` puts each block of the core on its own supply at code 255 in normal mode, trim 32, and reads each supply at the end of a 10 us transient. The same deck run on a copy of the netlists with the previous sizes (44 s) and on the new ones (`signoff sim benches/crossings.toml block_supply --corner tt --samples 0`, 41 s) gave, in uA at tt:

| Block | Before | After |
|---|---|---|
| mirror | 71.5 | 71.6 |
| servo_ref | 26.9 | 15.7 |
| servo_out | 27.9 | 12.7 |
| dump follower | 14.1 | 11.3 |
| bias | 8.6 | 8.6 |
| total | 149.0 | 119.9 |

The system bench now gives 120.4 uA at tt and 113.2 uA at slow (`signoff sim signoff/bietra.toml system --corner tt`, 2 min 16 s, and `--corner slow`, 2 min 23 s), with no failed check, 14 search cycles and a trimmed full scale of +0.29 % and -0.06 %. It runs at the trim that its search found (33), which puts 0.55 uA more through the mirror than the block deck at trim 32. The comparator and current cells draw under 10 nA in normal mode.

- **The servo output stages carried 19.3 and 20.2 uA.** Each class-A sink was twelve copies of its own diode in both servos. The cell now takes `sink_units` (copies of the 8u/4u diode) and `mout_fingers` (8 um fingers of MOUT, which keep MOUT at the sink's current density) beside `cc_width`, and the core passes each servo its own values. Every bench that instantiates the servos passes the same ones, including the model's bias deck, which used to keep the cell's defaults.
- **Servo_ref at three sink units lost 19 deg at slow.** Its output pole, MOUT's gm over about 2 pF of mirror gates, fell toward the 5.6 MHz crossover of slow, trim 0, and the margin there went from 65.0 to 46.4 deg (a copy of the stability deck that opens servo_ref alone at code 255). A larger Miller capacitor lowers that crossover, but the crossover at ss_bcs_hot, trim 63, which the plant gain puts eight times lower, falls with it. Servo_ref now has five units (MOUT 64u), a 0.23 pF Miller capacitor (cc_width 14u) and a 62 kOhm nulling resistor in place of 41 kOhm in both servos, which moves the zero down toward the output pole. The stability bench gives 62.1 deg at slow and crossovers of 0.71 MHz at ss_bcs_hot and 0.78 MHz at ff_low_hot, against 65.0 deg, 0.70 and 0.78 MHz before (crossings record for the two crossings). Four units gave 59.3 deg at slow with the same compensation.
- **Servo_out needs far less output current.** Its crossover stays between 1.46 and 3.35 MHz over the corners and crossings that we ran, so three units (MOUT 40u) leave the output pole above it even with 6 pF of cascode gates. Its worst margin is 66.2 deg at ss_bcs_hot and 69.6 deg at fast (79.9 and 81.6 deg before). With the 41 kOhm resistor it would have about 5 deg less.
- **XMPS drew 5.5 uA.** The bleed that keeps MF conducting at code 255, when only the terminator's 0.25 uA reaches the dump bus, was twice MPD. It now matches MPD and carries 2.7 uA at tt. The dump follower's worst margin went from 73.0 to 70.8 deg at fast, and the INL with OUT at 0 V and VDD - 0.4 V from 0.031, 0.145, 0.045 and 0.044 LSB to 0.030, 0.138, 0.044 and 0.044 LSB at tt, slow, slow_hot and fast (linearity_out).
- **A 1 uA VREF leg costs servo_ref half its crossover.** VREF hangs on RVREF, and Rsh from RD divides the swing of RD between the loop's error and VREF. A 1 uA leg needs 200 kOhm for the same 0.2 V drop, so much less of the swing reaches the error. In the copy of the stability deck with the new servo sizes, servo_ref crossed at ss_bcs_hot, trim 63, at 0.36 MHz with 200 kOhm and the same 1 pF, and at 0.51 MHz with a 2 uA leg (100 kOhm), against 0.71 MHz with 4 uA. Four times the capacitor (4 pF) brought it back to 1.13 MHz, but slow fell to 54.3 deg and VREF would then settle with an 800 ns time constant. Scaling Rsh to 80 kOhm with a quarter of the capacitor keeps the divider but left slow with no margin at 13 MHz. The drop across RVREF also moved from 0.184 to 0.196 V at ss_bcs_hot. The leg stays at 4 uA.
- **Settling after a 12.5 % step.** The servo block bench (`signoff sim benches/crossings.toml servo_loop --corner NAME --samples 0`, 5 s a corner) settles M2's current to 0.1 % in 154, 284 and 652 ns at tt, slow and ss_bcs_hot, against 225, 161 and 629 ns on the previous sizes, all within the 1 us clock cycle.

## Bias and comparator

- **Clamps never turned on.** The current copies in the clamp gain stages were off by the kit's narrow-width effect (a single 11 um finger copied a 2 um diode 10.4 times instead of 5.5) and by DIBL in L = 1 um PMOS mirrors. Copies now use equal finger widths and L = 2 um PMOS.
- **Clamp gate stuck at 0.15 V, 135 nA of leakage.** The long offset sink could not pull the gate node down in triode. A short sink (L = 0.5 um) brought the leakage at VCM to about 5 nA at tt. At fast, 85 C it was still 349 nA, which the calibration rework below brought to 19 nA.
- **VCM buffer at 38.6 deg while sourcing 16 uA at fast.** Its second stage ran at 24 uA, and sourcing 16 uA through the reset switch left MNCS with 6.7 to 8 uA, which put the output pole, loaded by CMP and the dump bus, near the crossover. The second stage now runs at 48 uA with a 1.4 pF Miller capacitor. The loop closes inside the bias cell, so the stability bench opens it by scaling XMPB to nothing and driving an equal bench device on its drain and source through the usual break, and it voids the run if their currents differ by more than 1 %. The buffer draws 24 uA more, in calibration only.
- **Reference sink 5% high 1 us after CAL rises.** Its 255 units release gate charge onto VNB, which carries about 55 pF on 8 uA. We took it that the logic's reset gives the sink time to settle before the first decision, which holds only for a long reset (see the first trial below).
- **The VCAS window flagged the low end of the IREF range at fast.** The system bench held VCAS within the architecture's 0.15 V to VDD - 0.5 V at every strobe. With IREF at 7.2 uA at fast, VCAS sat at 0.827 to 0.840 V (VDD - 0.48 V), because the cascodes need less VSG at ff, 85 C with less current, and the bench counted six failures. The window's top is the reach that servo_out was designed for, not a limit of the circuit: servo_out's output pair MOUT and MSINK were still saturated by 0.35 and 0.68 V there. The window was wrong, so the check now asks for VCAS of at least 0.15 V and 50 mV of saturation margin on both output devices at every strobe (`signoff sim signoff/bietra.toml system --corner fast,slow --samples 0 --at reference_current=7.2e-6,8.8e-6 -j 4`, 2026-12-24). At 6.4 and 9.6 uA the bench also passed at slow and fast with trimmed full scale within -0.22 and +0.48 %, and with IREF at 8.8 uA at slow the compliance shift was 0.003 LSB and the INL at the ends of the OUT range 0.198 LSB (linearity_out, compliance). We sign off 7.2 to 8.8 uA.
- **Floating nodes while CAL is low.** CMP, the clamp tails and gates, the latch tail and the VCM buffer were held only by leakage in normal mode. Besides being a poor off state, they made almost every DC sweep point fall back to gmin stepping. Each is now pulled to a rail by a small switch while CAL is low.

## Calibration on the real circuit

The comparator and the trim search were first judged on benches that idealised them: the comparator bench fed CMP from an ideal source with 0.2 pF for the dump bus, and the trim-search bench decided each trial from the sign of the reset-switch current at an operating point. Both now run the whole core (`benches/comparator.sp`, `benches/trim_search.sp`). The figures below are design-time runs of those benches with `signoff sim signoff/bietra.toml BENCH --corner NAME`, schematic with the extracted array, unless a line says otherwise.

- **The dump bus tripled the comparator's sensitivity to latch offset.** With CAL high the dump bus carried 3.0 pF at tt and 4.5 pF at fast beside the comparator's own 2.5 pF integration capacitor. An integration slope of a known excess in the core gave 7.5 pF on CMP at tt and 8.6 pF at fast, and the core bench gave -210 and +166 nA of trip point at fast for -10 and +10 mV on the latch input, against +/-127 nA. Most of the dump bus was the channel of the dump-side steering switches, 4 um per LSB at L = 0.3 um, which sit near threshold with the bus at VCM. The integration capacitor is gone, and the steering switches on both sides are 1 um per LSB at L = 0.13 um. CMP now carries about 2 pF, and the trip point with 10 mV on the latch lies between -41 and +79 nA over the four corners. The INL with OUT at its extremes fell from 0.21 to 0.15 LSB at slow.
- **The clamps leaked 349 nA at fast, and the comparator bench hid it.** At ff, 85 C the lv NMOS leaks about 8 nA per um of width at VGS = 0 almost whatever its length between 0.5 and 2 um, and the 8 um NMOS clamp sat at 28 mV of VGS. On the PMOS side the NMOS copy leaked 52 nA into the PMOS diode, which left the PMOS clamp at 0.18 V of VSG. The old bench measured the sink with the clamps in place, so their net current counted as sink. At L = 0.13 um the same NMOS leaks a tenth as much (2 nA for 2 um at VGS = 0, fast), so the NMOS clamp, its diode and the copy went to minimum length, and a 1u/8u PMOS bleed now holds GP at VDD until the copy passes a few hundred nA. The clamps leak 19 nA in sum and 11.7 nA net at fast, 0.02 % of full scale, and the core bench counts that net current in the trip point.
- **The clamp loops oscillated once CMP was light.** With 2 pF on CMP, the lower clamp rang at about 25 MHz through the whole 500 ns of integration at slow, and its loop gain, opened at the clamp gate in a copy of the comparator netlist (design-time run, not kept as a bench), gave -8 to +24 deg of margin at slow and 18 to 38 deg at fast, at crossovers of 18 to 63 MHz. The lower loop has two inner nodes (GL and GP) whose poles fall with the clamp current. The clamp tails went from 30 to 16 uA, their offset sinks from 12 to 6 uA, the lower pair to 9u/0.25u and its mirrors to short devices. The same run then gave 63 to 89 deg for the lower loop and 69 to 98 deg for the upper one over the four corners, with 16 uA held within 99 mV at slow. The ringing also cost the simulator: the trim search at slow took 8,534 time points before and 5,561 after.
- **The CMP select switch stopped passing 70 mV above VCM at cold ss.** The NMOS select switch between the dump bus and CMP, with its gate at 1.08 V and its source near 0.5 V, ran out of overdrive at slow. A sweep of V(CMP) in the core showed the DAC current collapsing from 63 to 22 uA between 0.50 and 0.55 V, with servo_out driving VCAS to 0 V, while the old clamps let CMP reach VCM + 90 mV. This was in the circuit before the dump bus was lightened. A 40u/0.13u PMOS now sits beside it, and the DAC holds its current with the cascodes in saturation up to CMP = 0.7 V at slow.
- **Full scale settled for 3.5 us after DONE.** When CAL fell, the reference sink's cascode turned off and the channel of its 255-unit bottom device (about 25 pF of gate on VNB) pulled VNB down by 16 mV, so IB and full scale came back 9 % low and took 3.5 us to settle within 0.1 % at fast. The sink's gate is now its own net, passed to VNB by an NMOS switch in calibration and held at VSS otherwise, so CAL falling leaves VNB alone and full scale settles within 1 us of the code reaching the lines. The charge is paid when CAL rises instead, during reset.
- **The first trial was decided on an unsettled reference.** Holding the sink's gate net VNBL at VSS in normal mode meant that CAL rising shared its 22 pF with VNB, which fell from 0.451 to 0.320 V at slow and slewed back through IREF for 6 to 8 us. With RST_N released 1 us after CAL, the first trial saw +158 nA of excess where the settled excess was -346 nA, so the search ended on trim 31 (-0.87 %) instead of 32 (-0.08 %). `benches/trim_restart.sp` now runs a search right after CAL rises and, after a one-period reset 2.75 us after DONE, a second one, and `benches/trim_restart.py` compares each trial's excess at release with an operating point of the core at the same trim (`benches/trim_settled.sp`). At 279f60b it gave 504 nA at slow, trial 1, with the decision against the settled excess.
- **Sink gate on a replica of VNB.** We tried leaving XMBREF's gate on VNB in both modes, with the sink cut at its cascode. CAL rising then kicked VNB up by 38 mV, but the kick came from the channel alone and settled within 9 nA by the first release. CAL falling pulled VNB down by 35 mV, and full scale was still 0.5 % low 1.5 us after the code reached the lines. We chose a replica instead: four sink units at 1 uA (XMRB into a PMOS pair, XMRD as the diode) hold VNBL within 1.5 mV of VNB while CAL is low. When CAL falls, the 8u/0.13u switch XMSNB opens at once and the cascode's gate pull-down XMSDR (0.3u/1u) takes hundreds of ns, so the channel's charge comes from the replica and VNB moves by 4.6 mV, as before from the comparator's own bias legs. When CAL rises, VNBL meets VNB within a few mV, and the wide switch passes the channel's charge to VNB at once (with the 1 um switch, VNBL stayed 30 mV above VNB for 1 us). The replica adds 2 uA of supply current. A floating VNBL was no choice, because the sink's thin-oxide gate leaks about 70 nA at fast. The worst trial error is now 6, 16, 28 and 18 nA at slow, tt, slow_hot and fast (`signoff sim signoff/bietra.toml trim_restart --corner NAME --samples 0`, 82 s a corner at slow, 2026-12-24), each on trial 2, where it is the DAC's settling after the 12.5 % step. Both searches end on the same trim at every corner.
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

## Current cells layout

The 256 cascode fingers sit in a common-centroid array of 32 by 8 active fingers (6 um by 1 um) inside one dummy row or column on each side and an N+ tap ring. The steering row above holds one 6 um cell for each branch, with MSD and MSO side by side in a 16 um switch band and the three inverters above them. The four select switches stand right of the LT cell in two columns, each an NMOS with its PMOS above it. The cell measures 92.48 um by 123.05 um (11,380 um2).

- **The drawn cells slowed the linearity sweep.** Magic extracts every finger as a device of its own, and the first layout gave 575 transistors against 118 in the schematic: 84 dummy fingers on VDD, steering switches in 4 um fingers and select switches in 5 um fingers. The sweep's time goes into loading the PSP devices, and the core deck held 790 of them. Each dummy row and column is now one device, the steering switches have 16 um fingers (two for a 32-LSB switch) and the select switches 20 um fingers. The extraction gives 382 transistors and the core deck 597. One sweep at slow (`signoff sim signoff/bietra.toml linearity --corner slow --samples 0`) took 63 to 72 s on one core against 85 to 95 s before, with the machine shared. ngspice's load time per Newton iteration fell from 4.5 to 3.4 ms, in proportion to the device count.
- **Longer switch fingers moved the nominal INL at slow** from 0.094 to 0.044 LSB, and the DNL from 0.0073 to 0.0095 LSB, with full scale unchanged. The same deck with ng set back to the old finger widths (4 um steering and 5 um select fingers) gave the old figures again, so the change comes from the PSP model's finger width and not from the wiring. The schematic now gives each steering switch its drawn finger count (ng=2 for a 32-LSB switch), so schematic runs model the 16 um fingers too.
- **The cascode_carry row moved from 0.223 to 0.193 LSB** (worst of 40 samples at tt, slow and fast, now slow sample 38). ngspice hands out the mismatch draws in the order of the devices in the netlist, and the new extraction orders them differently, so each sample is a new draw. Fast sample 3, the worst before, gave 0.223 LSB with the old netlist and 0.068 LSB with the new one, also with the old finger widths set back through ng.
- **The 20 um select fingers starved the dump follower at slow.** Near threshold the kit's narrow-width behaviour makes a 20 um finger much weaker per um than a 5 um one. At slow, code 0, with OUT held at 0.68 V, the 63 uA through the DUMP-to-SINK switch dropped 133 mV with 20 um fingers against 31 mV with 5 um fingers, and the dump follower's loop lost its operating point. The select switches are back to the schematic's 5 um fingers, four for MSELLN and eight for each of the others. The CMP pair stands in the left column and the SINK pair in the right, and each NMOS lies under its PMOS with their strips on one pitch, so one Metal2 strip serves both devices. The cell keeps its outline and the extraction gives 403 transistors (618 in the core deck). At slow the drop is 31 mV again and pm_dump_follower is 76.8 deg. Over CMP's excursion the lowest cascode that reaches CMP keeps 42.5 mV of saturation margin, against 32.6 mV with 20 um fingers, and comparator_offset stays at -39.7 nA. The nominal INL and DNL at slow are 0.083 and 0.0086 LSB.
- **The cascode_carry row moved again, to 0.258 LSB** (fast sample 20). The extra fingers change the device order, so each sample is a new draw. The new netlist with its devices put back in the old order gives 0.193 LSB at slow sample 38, as before.

- **The drawn cells doubled the core's sweep time.** With the cells and the mirror extracted, one linearity sweep at slow took 52 s of one core, and the 164 sweeps of CI would have pushed `.ci/run` past 30 minutes on 8 cores. The time goes into evaluating each PSP instance, and each branch's fingers are parallel devices with one set of nets. `layout/merge_fingers.py` folds the fingers of Magic's extraction into one instance per branch with m set to the finger count, keeps the summed junction areas, and drops dummies whose four terminals share one net. The kit scales each instance's mismatch as 1/sqrt(m w l), so a merged branch draws the same spread as its fingers together; the fingers' own gradient is not modelled either way. The cells fall from 403 devices to 122 and the mirror from 11 to 2. At slow with nominal devices the sweep took 31 s against 52 s, with identical figures (DNL 0.0086 LSB, INL 0.0835 LSB, untrimmed error -0.056 %), and the trim search 34 s a sample against 106 s (one thread each, 2026-12-24).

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

## Comparator window

The architecture holds CMP within VCM +/- 0.1 V so that neither the DAC cascodes nor the reference sink leaves saturation during a decision. The comparator bench printed the excursions but no row read them, and it printed nothing about saturation. It now prints `saturation_margin_mv` twice, the lowest VDS - VDSAT (PSP's `vds` and `vdss`) of the sink's cascode XMCREF and then of the lowest of the twelve cascodes on CMP, each over three cases: CMP held at VCM at the balance trim, and the whole trim 0 and trim 63 runs from the reset level to the clamped one. Rows cmp_window_low and cmp_window_high hold the excursions to 100 mV, cmp_saturation_margin holds both margins to 20 mV and clamp_leakage holds the clamps' summed current at VCM to the architecture's 20 nA. The clamp bench moved into the sign-off configuration with row clamp_overshoot (at most 25 % of the step), read by `tools/clamp_steps.py` as the worst of both clamps and both steps.

- **CMP fell 122 mV below VCM at slow, and XMCREF left saturation at 1.08 V, 85 C.** At slow the lower clamp let CMP fall 121.6 mV below VCM at trim 0 (98.6 mV clamped level and a 22.7 mV peak while the clamp turns on), and the upper clamp let it rise 105.3 mV at trim 63. At slow_hot the sink's node NR sat at 0.277 V and XMCREF's VDSAT was 0.135 V, which left 12 mV of margin with CMP at VCM = 0.427 V and -74.5 mV at the bottom of the trim 0 excursion. The cause is the room between the two stacks at low supply and high temperature. NR rises by 67 mV from -40 to 85 C because the sink's cascode runs near weak inversion and its VGS falls, while its VDSAT grows with UT. The cascodes above CMP had 166 mV at VCM there, so the whole room was 178 mV against about 220 mV of clamp excursion. VCM cannot simply move up: at slow the dump-side steering switches (gate at VSS, well at VDD) pin the cascode drains near 0.6 V, and the upper clamp's PMOS pair runs its tail out of headroom once VCM passes about 0.48 V (see the scratch runs below).
- **Fix, first pass.** We lowered the lower clamp's threshold from 55 to 37 mV (RSHL 78 um, 20 kOhm), because the PMOS clamp leaks little even at fast, and the upper one from 55 to 50 mV (RSHH 96 um). RNC went from 12.5 to 10.4 kOhm (48 to 40 um), which lowers VNC and so NR by about 9 mV at slow_hot. VCM went from 0.4 to 0.42 VDD (RTOP 133.4 um, RBOT 96.6 um). Lowering NR moves every bottom device of the bias towards triode together, and the sink's ratio error against 255/32 IREF grew from 0.05 to 0.10 % at slow and from 0.11 to 0.19 % at tt in the scratch runs, which is why RNC stopped at 40 um.
- **The 37 mV lower threshold broke the trip point at fast.** In the record run of the first pass, the comparator bench at fast and ff_low_hot stopped with "the trip point lies outside the probe's range in pass 1": with 10 mV on the latch the trip moved more than 250 nA from the nominal one, because the lower clamp already conducts within the integration range at ff, 85 C. The second pass put RSHL back at 115 um (55 mV) and kept the rest of the first pass.

Records. The first run is on the circuit before the change, the second on the first pass, both with this command (CORNERS is tt, slow, slow_hot, fast and the sixteen crossings of the crossings record). The first took 53 min with `-j 1` and the second 27 min with `-j 2`, on the shared machine.

    signoff sim benches/crossings.toml comparator clamps --corner CORNERS --samples 0 -j 2 --out build/sim/NAME

The dashes at fast and ff_low_hot mark the runs that lost the trip point. Sink and cascode margins are the two values of `saturation_margin_mv`.

| Corner | cmp_low_mv before | after | cmp_high_mv before | after | sink margin before (mV) | after | cascode margin before (mV) | after |
|---|---|---|---|---|---|---|---|---|
| tt | 105.4 | 70.0 | 95.5 | 90.0 | 40.1 | 93.8 | 232.4 | 214.7 |
| slow | 121.6 | 87.0 | 105.3 | 102.5 | 27.9 | 83.0 | 43.9 | 35.4 |
| slow_hot | 113.6 | 84.1 | 108.4 | 103.1 | -74.5 | -25.3 | 71.3 | 53.7 |
| fast | 71.5 | - | 85.4 | - | 59.2 | - | 329.8 | - |
| ff_low_hot | 75.3 | - | 87.3 | - | -39.0 | - | 177.6 | - |
| ff_low_cold | 99.5 | 65.7 | 86.7 | 81.9 | 64.0 | 111.7 | 216.0 | 200.1 |
| sf_low_cold | 110.2 | 78.5 | 95.8 | 90.6 | 45.1 | 97.3 | 153.8 | 138.5 |
| sf_low_hot | 93.3 | 73.9 | 99.5 | 93.9 | -58.9 | -10.3 | 130.2 | 113.8 |
| fs_low_cold | 113.3 | 74.3 | 97.5 | 89.8 | 45.6 | 96.4 | 146.3 | 134.3 |
| fs_low_hot | 99.1 | 68.4 | 95.6 | 90.3 | -57.5 | -9.6 | 131.3 | 116.1 |
| ss_bcs_cold | 95.5 | 78.9 | 92.5 | 89.6 | 54.1 | 102.9 | 107.2 | 95.4 |
| ss_bcs_hot | 92.7 | 76.8 | 95.3 | 90.7 | -52.8 | -7.1 | 141.0 | 122.9 |
| ff_wcs | 80.0 | 61.0 | 98.0 | 92.0 | 33.5 | 92.1 | 261.0 | 241.2 |
| ss_high_cold | 127.3 | 99.8 | 117.2 | 99.1 | 124.0 | 187.9 | 279.9 | 269.7 |
| ss_high_hot | 110.9 | 77.4 | 104.7 | 98.5 | 21.8 | 81.4 | 247.4 | 227.9 |
| sf_high_cold | 109.5 | 78.9 | 99.7 | 89.2 | 145.2 | 203.7 | 335.4 | 315.1 |
| sf_high_hot | 87.7 | 67.0 | 97.1 | 91.6 | 38.7 | 95.2 | 288.2 | 267.6 |
| fs_high_cold | 110.9 | 86.1 | 103.1 | 92.0 | 140.4 | 201.1 | 328.9 | 314.1 |
| fs_high_hot | 87.7 | 62.5 | 93.0 | 87.5 | 40.6 | 96.3 | 290.9 | 271.0 |
| ff_high_cold | 86.1 | 63.8 | 87.7 | 80.6 | 164.5 | 217.6 | 375.3 | 354.7 |

| Corner | vcm_v before (V) | after | trip_offset_na -10 / +10 mV before | after | clamp_leak_na before | after | worst overshoot before (%) | after | worst ring after (%) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.4755 | 0.4992 | -48.5 / +25.8 | -53.4 / +32.7 | 0.20 | 0.24 | 4.1 | 1.3 | 0.0 |
| slow | 0.4275 | 0.4489 | -39.2 / +23.2 | -41.8 / +28.3 | 0.00 | 0.00 | 2.3 | 0.8 | 0.0 |
| slow_hot | 0.4269 | 0.4483 | -40.4 / +25.9 | -45.2 / +32.9 | 0.39 | 0.45 | 1.1 | 1.0 | 0.0 |
| fast | 0.5237 | - | -47.7 / +58.4 | - / - | 19.23 | - | 0.9 | 0.9 | 0.0 |
| ff_low_hot | 0.4278 | - | -47.8 / +57.9 | - / - | 17.15 | - | 0.9 | 0.9 | 0.0 |
| ff_low_cold | 0.4284 | 0.4498 | -43.4 / +23.2 | -46.5 / +27.9 | 0.03 | 0.03 | 5.3 | 1.7 | 1.5 |
| sf_low_cold | 0.4282 | 0.4495 | -34.3 / +20.3 | -43.5 / +26.7 | 0.00 | 0.00 | 3.9 | 1.6 | 1.6 |
| sf_low_hot | 0.4276 | 0.4489 | -56.9 / +40.8 | -62.2 / +43.3 | 2.44 | 2.86 | 1.1 | 1.0 | 0.0 |
| fs_low_cold | 0.4276 | 0.4490 | -33.0 / +13.9 | -37.3 / +17.4 | 0.01 | 0.01 | 5.3 | 2.3 | 1.2 |
| fs_low_hot | 0.4270 | 0.4483 | -38.0 / +36.2 | -43.0 / +42.9 | 5.65 | 7.00 | 0.8 | 0.8 | 0.0 |
| ss_bcs_cold | 0.4267 | 0.4480 | -42.3 / +24.1 | -47.6 / +30.5 | 0.00 | 0.00 | 0.8 | 1.0 | 0.0 |
| ss_bcs_hot | 0.4259 | 0.4472 | -42.3 / +27.9 | -47.2 / +38.7 | 0.55 | 0.73 | 1.0 | 1.0 | 0.0 |
| ff_wcs | 0.5244 | 0.5505 | -54.3 / +47.9 | -59.8 / +50.2 | 14.30 | 17.39 | 1.1 | 1.1 | 0.3 |
| ss_high_cold | 0.5237 | 0.5498 | -39.0 / +11.9 | -43.7 / +15.0 | 0.00 | 0.00 | 10.7 | 7.4 | 1.8 |
| ss_high_hot | 0.5229 | 0.5490 | -53.2 / +29.0 | -59.0 / +35.0 | 0.44 | 0.52 | 3.2 | 1.0 | 0.1 |
| sf_high_cold | 0.5242 | 0.5504 | -54.4 / +23.9 | -62.6 / +27.5 | 0.00 | 0.00 | 9.2 | 1.7 | 1.7 |
| sf_high_hot | 0.5235 | 0.5496 | -61.2 / +36.8 | -63.8 / +42.0 | 2.62 | 3.10 | 1.0 | 1.0 | 0.1 |
| fs_high_cold | 0.5238 | 0.5499 | -40.6 / +14.2 | -45.6 / +17.0 | 0.01 | 0.01 | 13.4 | 8.3 | 2.1 |
| fs_high_hot | 0.5229 | 0.5490 | -49.5 / +40.7 | -55.3 / +46.6 | 6.50 | 8.20 | 1.0 | 1.0 | 0.2 |
| ff_high_cold | 0.5245 | 0.5506 | -56.3 / +30.2 | -63.5 / +30.9 | 0.03 | 0.04 | 4.5 | 1.6 | 0.3 |

The second pass, with the lower threshold restored, was run at five corners only (`signoff sim benches/crossings.toml comparator --corner fast,ff_low_hot,slow,slow_hot --samples 0 -j 2`, 4 min, and the same with clamps at tt, 1.8 min):

| Corner | vcm_v (V) | cmp_low_mv | cmp_high_mv | sink margin (mV) | cascode margin (mV) | trip_offset_na -10 / +10 mV | clamp_leak_na | ref_error_pct |
|---|---|---|---|---|---|---|---|---|
| tt | 0.4992 | 101.3 | 89.8 | 76.0 | 214.7 | -53.4 / +32.7 | 0.24 | 0.191 |
| slow | 0.4489 | 108.1 | 102.4 | 62.7 | 35.4 | -41.8 / +28.3 | 0.00 | 0.099 |
| slow_hot | 0.4483 | 104.4 | 102.9 | -43.8 | 53.7 | -45.2 / +32.9 | 0.45 | 0.122 |
| fast | 0.5499 | 71.2 | 80.3 | 96.2 | 308.9 | -49.8 / +68.1 | 23.51 | 0.182 |
| ff_low_hot | 0.4492 | 74.3 | 82.0 | -7.7 | 161.2 | -48.8 / +68.6 | 20.70 | 0.033 |

Before the change the sink's ratio error was 0.109, 0.053, 0.055, 0.069 and -0.051 % at these corners. The second pass still missed the window at slow and slow_hot and the sink's margin at slow_hot and ff_low_hot, it missed the clamps' 20 nA at fast (23.5 nA, from 19.2), and it raised the sink's ratio error, which the trim cannot remove. We kept the circuit as it was before both passes.

- **The sink's cascode as a switch.** The room is lost in the sink's stack: at slow_hot XMBREF needs 0.25 V and XMCREF another 0.135 V. With XMCREF's gate driven to VDD in calibration (a switch in triode, about 100 Ohm), XMBREF's drain follows CMP and only 0.25 V is needed. In copies of the comparator bench's netlists at four corners the sink's ratio error rose to 2.3 to 4.0 % and the trip point with 10 mV on the latch to -188 nA at fast, because the 18 um sink's drain then sits 0.2 V above the IREF diode's and its output resistance (about 1 MOhm) loads CMP. Dropped.

With the drawn current cells the comparator bench reads the DAC current as the sum of the currents that leave CMP (sink, clamps' net current and reset switch), and the cascodes' margin as each branch's X to drain voltage less the saturation voltage of a bench replica finger, because the drawn cells' devices carry no names that a probe could reach. On the circuit as committed it gives, at slow_hot and fast (`signoff sim signoff/bietra.toml comparator clamps --corner slow_hot,fast --samples 0 -j 4`, 4 min 55 s): cmp_low_mv 116.8 and 68.9, cmp_high_mv 108.6 and 85.6, sink margin -74.5 and +59.3 mV, cascode margin 71.4 and 330.1 mV, trip points -40.5 to +63.1 nA, clamp leakage 0.39 and 19.3 nA.

With VCM a fixed fraction of VDD, NR held by the sink's ratio error and the thresholds held by leakage at ff, 85 C, the room at 1.08 V and 85 C does not cover the clamps' window. Closing it needs a clamp with more loop gain and a faster inner node, or a VCM that rises with temperature (about 0.43 V at -40 C and 0.53 V at 85 C at 1.08 V, with an NMOS pair in the upper clamp), which changes the architecture. The rows cmp_window_low, cmp_window_high and cmp_saturation_margin stand in `signoff/pending` with their figures.

### What we tried and dropped

These scratch runs used copies of the netlists with a deck that prints the same margins without the trip-point bisection, 20 s a corner.

- Clamp mirror ratios of 8 (upper, MNDU 0.5 um) and 12 (lower, MPDP 0.5 um) cut the clamped levels by about 20 mV, but the clamp bench gave 56 % overshoot for the upper clamp at slow and 49 % for the lower one at ss_high_cold. The inner node's pole falls as the loop gain rises.
- A 72 um upper pair gave the tail more headroom at slow, and 20 % upper overshoot there.
- Thresholds of about 30 mV at the bcs corners made the clamps leak 55 to 85 nA at fast and ff_low_hot, through gates that the offset sinks no longer hold at VSS.
- RNC at 36 um (9.3 kOhm) put the sink's ratio error at 0.29 % at tt and 0.21 % at slow_hot.
- VCM at 0.455 VDD starved the upper clamp's tail at slow, and CMP rose 136 mV above VCM there.

## Power-down (first build, not yet in the IP)

The figures are from `signoff sim signoff/bietra.toml power_down` and `system` at one corner each, one thread, 2026-12-24 (Power-down and recalibration, State).

- **Wake-up overshot by 38.5 LSB at tt** (17.8 at slow, 45.1 at fast) in the first build. Servo_out pulls VCAS down from VDD with its first stage at the rail while S sits at VDD, and VCAS runs about 0.1 V past its final value. Releasing VCAS a cycle after VG still gave 34.9 LSB. The fix charges the IB legs' cascode gates through a 1.2 MOhm rhigh into 1.5 pF of MIM, bypassed once the ramp is through, so the current rises slowly (at most 0.02 LSB at every corner). A MOS capacitor there leaked gate current from the IREF pin and moved the trim by one code at fast.
- **OUT leaked 26.8 nA at fast in power-down** through M2 with only the planned pulls. Servo_out now holds S at VSS in power-down, which gives 23.4 nA against 25 nA.
- **The logic's 8-cycle wake hold turned wake-up into a full-scale code step**, which overshoots by 1.67 LSB at tt. The code must reach the lines when PD clears.
- **An enable source in the static-code include lost the power-down operating point at slow** (gmin and source stepping failed), so it was taken out again.

## Open

- **Servo_ref crossover** is 0.78 MHz at ff_low_hot and 0.71 MHz at ss_bcs_hot, under the 0.8 MHz that one-cycle settling after a 12.5 % step asks for, because M1's gain from VG is lowest there. Raising it costs margin at slow. The trim settled at both crossings before the supply-current change (crossings record), the system bench was not rerun there since, and the block bench now settles to 0.1 % in 652 ns at ss_bcs_hot.
- **Comparator window.** CMP leaves the 100 mV window by up to 22 mV at slow and slow_hot, and the reference sink's cascode runs 75 mV into triode over the trim 0 excursion at 1.08 V and 85 C (comparator window, above). The decisions there are far from the trip point, and the cascode recovers within the next reset.
- **The reset switch at cold ss** carries only 7.8 uA of a 16 uA excess while CRST is high, because both its devices barely conduct at mid-rail at 1.08 V and -40 C. CMP then sits up to 75 mV from VCM at the release and the clamp takes the rest. Decisions at that excess are far from the trip point and come out right; the VCM buffer's 16 uA case is not reached there.
- **The model record draws no comparator offset.** The comparator_offset row puts the trip point within -62 and +57 nA over every corner and crossing with 10 mV on the latch, against the 127 nA that 0.2 % of full scale allows.
