# Design notes

Each design failure that we met while building the first cut, with its cause and the fix. Figures name the bench and corner that showed them; all are schematic.

## Servo and mirror

- **Servo_ref loop gain read about +3.5 dB, flat.** The first loop-gain bench opened servo_ref at INP only. VREF is a high-impedance rppd drop and follows RD through Rsh, so the INN path closed a second, positive loop. The stability benches now open both inputs, hold INN's gate at AC ground and take the loop as -(v(RD) - v(VREF)) / v(INP).
- **Op-amp DC gain 56 to 59 dB.** The NMOS output conductance at low VDS dominated (gds/I of 0.4 to 0.7 per volt at L = 1 to 2 um). The input pair went to L = 12 um and the output sink to L = 4 um, which gives 62 to 64 dB. At slow_hot, t = 63 the gain is still 56 dB because VG sits at 0.18 V and the sink leaves saturation.
- **Input-pair VDS margin 41 mV at slow** with a longer PMOS load. The load went back to 16u/1u in weak inversion (87 mV margin).
- **One Miller capacitor could not serve both loops.** Servo_out drives about 6 pF of cascode gates and needs 0.6 pF; servo_ref needs 0.22 pF or less to keep its crossover above 0.8 MHz at slow_hot. The servo cell has a `cc_width` parameter (default 33u for servo_out); the core passes 12u to servo_ref.

## Bias and comparator

- **Clamps never turned on.** The current copies in the clamp gain stages were off by the kit's narrow-width effect (a single 11 um finger copied a 2 um diode 10.4 times instead of 5.5) and by DIBL in L = 1 um PMOS mirrors. Copies now use equal finger widths and L = 2 um PMOS.
- **Clamp gate stuck at 0.15 V, 135 nA of leakage.** The long offset sink could not pull the gate node down in triode. A short sink (L = 0.5 um) brought the leakage at VCM to about 5 nA at tt. At fast, 85 C it is still 352 nA.
- **Reference sink 5% high 1 us after CAL rises.** Its 255 units release gate charge onto VNB, which carries about 55 pF on 8 uA. The logic keeps CAL high through reset, so the sink has settled long before the first decision; the comparator bench still shows 120 to 440 nA of error on a decision made 1 us after CAL rises.
- **Floating nodes while CAL is low.** CMP, the clamp tails and gates, the latch tail and the VCM buffer were held only by leakage in normal mode. Besides being a poor off state, they made almost every DC sweep point fall back to gmin stepping. Each is now pulled to a rail by a small switch while CAL is low.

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

## Open

- **DC sweep run time.** The kit's PSP model (OSDI) has no voltage limiting, and the CMOS inverter chains that receive the logic lines make Newton fail after nearly every code step; each point then needs dynamic gmin stepping. A 256-code sweep takes about 4.5 minutes instead of the 20 s budgeted, which makes the 164 linearity runs of a sign-off run the longest part of CI. A transient sweep was tried and stops with "timestep too small" at the IREF node. With the inverter outputs driven ideally the same sweep converges in about 30 iterations a point, which locates the cause.
- **Servo_ref crossover at fast** is 0.77 MHz, just under the 0.8 MHz that one-cycle settling asks for; its phase margin at slow is 58.7 deg, the lowest of any loop.
- **Clamp excursion** is 104 mV at tt and 108 mV at slow_hot for a 16 uA difference, against the 100 mV window, and the clamps carry only 12 uA at 100 mV at slow_hot.
