Design review
=============

The plan was reviewed before any circuit was drawn, by reading and hand
calculation only. Each finding below was checked against the plan and the
kit, fixed in the circuit, and given a bench or a row that covers it. No
limit was eased.

Architecture review
-------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix in the circuit
     - Covered by
   * - 1
     - Servo_ref's plant gain from VG to RD moves 4 to 5 times over corners
       and trim codes, so a loop compensated at slow_hot, t = 63 crosses near
       8 MHz at slow, t = 0 with 30 to 40 degrees of margin.
     - risks pm_servo_ref
     - Rsh (rppd, 20 kOhm) from RD to VREF bounds the plant gain; servo_ref
       is compensated at slow, t = 0, with its own smaller Miller capacitor
       and a nulling resistor.
     - stability bench at t = 0, 32 and 63, every corner, 0 and 5 pF
       (rows pm_servo_ref, pm_servo_out)
   * - 2
     - A trial bit 8 uA away from the reference drives CMP out of the
       cascodes' compliance in about 10 ns, servo_out rails VCAS, and the
       next decision inherits the error.
     - risks trimmed_fs, function
     - Clamps hold CMP within VCM +/- 0.1 V; the VCM buffer sinks and
       sources 16 uA.
     - system bench checks VCAS and CMP at every strobe (rows function,
       function_typical); comparator bench cmp_high_mv, cmp_low_mv
   * - 3
     - The search truncates, so it ends up to one step low (-0.78% at
       t = 32, -1.04% at t = 0) instead of within half a step.
     - risks trimmed_fs
     - Half-step leg (IREF/256) in the IB sink, off while CAL is high and
       on in normal use.
     - system bench fs_error_pct at every corner (row trimmed_fs)
   * - 4
     - A row with samples and no corners runs at typical only, so the
       worst-of-40 INL was never judged at the slow and fast corners.
     - binding row unjudged
     - The inl and untrimmed_error rows name all four corners.
     - signoff run, row inl
   * - 5
     - The ladder legs carry 0.25 to 2 uA with almost no degeneration, so
       their cascode mismatch counts against n UT, and the sigma at the
       31 to 32 carry was 0.27 LSB.
     - budget wrong
     - Every cascode has at least 3 um2 of gate per LSB, one L, W in
       proportion to its current (6 um2 per LSB as built).
     - linearity bench, 40 samples at slow and slow_hot (rows
       monotonic_mismatch, dnl_all_samples)
   * - 6
     - VDD - VREF tracks the rppd, so at the slow corners the cascodes had
       only 83 to 90 mV at OUT = VDD - 0.4 V.
     - minor
     - V_R cut to 65 mV (Ru = 16 kOhm), headroom budgeted at 90 mV at
       every corner.
     - compliance bench vcas_shift_mv and fs_shift_lsb at slow (row
       compliance)

Second review of the plan
-------------------------

A second reading of the plan raised three cases. We ran the shortest
simulation that shows each, and all three held for the plan.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix in the circuit
     - Covered by
   * - 7
     - With OUT near VDD - 0.4 V the cascodes feeding OUT sit at about
       0.13 V of VDS while those on the dump side sit near 0.5 V. The VSG
       difference moves mid-scale codes, and M2 only fixes the sum. The
       block bench measured 1.26 LSB of endpoint INL at code 128 at tt with
       plain steering switches, while the nominal load and code 255 showed
       nothing.
     - risks inl
     - First cut: cascodes widened to 6 um per LSB and dump-side
       switches narrowed, which left 1.04 LSB at slow_hot and 1.42 LSB at
       ff with wcs passives, 1.32 V, 85 C. Now a dump follower holds the
       dump bus at V(OUT) and both switches of a pair are equal, so both
       sides see one drain voltage (0.05 and 0.17 LSB there).
     - linearity_out bench, OUT held at 0 V and at VDD - 0.4 V at every
       corner (project rows dnl_out_extremes, inl_out_extremes and
       inl_out_nominal at 0.75 LSB); crossings in the crossings record
   * - 8
     - A plain biased clamp changes by at most exp(0.1 V / UT) across its
       window, so one that carries 12.8 uA at the edge leaks about 0.5 uA
       at VCM. That conductance turns a 10 mV latch offset into 0.32 uA,
       0.5% of full scale against the 0.2% budgeted.
     - risks trimmed_fs
     - Active clamps: each clamp device is driven by its own gain stage
       against a threshold 55 mV from VCM, and is held off while CAL is low.
     - comparator bench with a 10 mV offset inserted on a latch input at
       every corner (project row comparator_offset)
   * - 9
     - If RST_N rises before IREF is valid, the search decides on leakage,
       ends at a range limit, and the full scale stays wrong because
       calibration runs once.
     - risks trimmed_fs at integration
     - The pin table requires RST_N to stay low until VDD and IREF have been
       valid for 10 us. CAL is high during reset, so the reference sink and
       both servo loops settle in calibration before the first decision.
     - system bench releases RST_N exactly 10 us after IREF is valid and
       counts a trim at 0 or 63 as a failure (rows function,
       function_typical, trimmed_fs)

Review of the dump follower
---------------------------

The dump follower changed the architecture, so the changed plan went to one
reviewer who had no part in it and read only the specification and that
plan. The reviewer worked by hand calculation and by single-device
simulations on the kit, with sizes of its own where the plan gave none. We
then ran each case on the built circuit.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 10
     - With OUT at 0 V the dump side cannot follow below one VSG of the
       PMOS sink device (0.46 to 0.55 V at slow), so the dump-side
       cascodes have less VDS than the OUT-side ones. Estimated at
       1.03 LSB of INL at slow.
     - risks inl_out_nominal
     - Held, smaller than estimated: 0.21 LSB at slow, 0.20 LSB at
       ss_bcs_cold, with our 6 um per LSB cascodes at L = 1 um. No change.
     - linearity_out at every corner (row inl_out_nominal); the dump
       follower bench prints the floor at every corner and crossing
   * - 11
     - The select transmission gate sat outside the loop. At slow_hot,
       code 0, it dropped 17 mV at 64 uA, which gave 0.35 LSB at
       OUT = VDD - 0.4 V.
     - risks inl_out_nominal
     - Held. The follower senses the dump bus through its own SENSE
       port, which brought slow_hot to 0.05 LSB. Sensing the bus opens
       the loop in calibration, so a CAL-driven switch holds the OTA
       output at VSS and SINK at its floor, and the terminator keeps its
       current whatever OUT does.
     - linearity_out at slow_hot; an operating point in calibration at
       slow gave 0.249 uA in the terminator, equal to L0
   * - 12
     - At code 0 with the next-stage load OUT is near 0 V, the follower is
       saturated and a loop gain there says nothing.
     - bench gap
     - Held. The loop is opened with OUT held at VDD - 0.4 V through
       1 Ohm at codes 0 and 255, and at code 255 into the next stage.
     - stability bench at every corner (project row pm_dump_follower)
   * - 13
     - When CAL falls at code 0, or on a step from 255 to 0, the sink
       current jumps from 4 to 68 uA and SINK rises by up to 135 mV until
       the OTA slews, so the dump-side cascodes briefly leave saturation.
     - settling only
     - No change. The OTA slews at 0.9 V/us. The system bench reads every
       carry code 2 us after it reaches the lines.
     - system bench at every corner and crossing (rows function,
       function_typical)
   * - 14
     - Below the tracking range the dump-side voltage depends on the dump
       current, which a model of weights, trim gain and output
       conductance alone would miss.
     - risks model_agreement
     - The model takes the dump-side voltage as a rounded maximum of
       OUT and a floor that rises with the square root of the dump
       current, fitted to the dump bus of the core's own steering sweeps
       at OUT = 0 V.
     - model bench at every corner (row model_agreement)
   * - 15
     - A 3 mV (1 sigma) follower offset does not fit a 5 mV window; at
       ff with wcs passives, OUT at VDD - 0.4 V, 9 mV gives about
       0.46 LSB.
     - minor
     - The window is a 3 sigma figure. The systematic error is -8.4 to
       +4.1 mV over the corners and crossings.
     - dump follower bench; linearity_out over 40 mismatch samples at slow
   * - 16
     - The plan gave the follower no PMOS bias port.
     - wrong for the circuit
     - The cell makes its own PMOS bias from one NB unit.
     - dump follower bench (supply current 15 to 19 uA)

Review of the first cut's sign-off
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 17
     - A 256-code DC sweep took 4 to 6 minutes of one core and needed
       gmin stepping after every code, so the sign-off took 91 of CI's
       120 minutes.
     - CI time
     - The sweep is a transient staircase, 28 s of one core at tt and
       39 s at slow_hot, within 0.002 LSB of the DC sweep at every code.
       CI took 20 min 30 s on 8 cores.
     - CI run time in the README; design notes
   * - 18
     - linearity_out lost its operating point at code 152 at ff, 1.08 V,
       85 C, so the run was void.
     - run void
     - Same staircase; it converges at every code, corner and crossing.
     - crossings record, linearity_out at ff_low_hot
   * - 19
     - The trim removes mismatch, yet trimmed full scale was judged with
       nominal devices only.
     - binding row judged too weakly
     - A trim-search command bench runs the six-bit search in
       calibration mode for every mismatch sample.
     - row trimmed_fs_mismatch, 40 samples at slow and fast
   * - 20
     - The INL at the top of the OUT range had 1.15 LSB at slow_hot before
       mismatch, so the samples could pass 1.5 LSB.
     - risks inl
     - Dump follower (case 11).
     - linearity_out over 40 mismatch samples at slow (recorded run in
       the README)

Review of the calibration sign-off
----------------------------------

A review of the signed-off circuit read the netlists and benches of the
calibration path and reran its cases on one thread each. It found the
calibration judged on benches that idealised it. Cases 21 to 26 are its
findings; cases 27 and 28 were found while mending them.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 21
     - The comparator bench loaded CMP with 0.2 pF and fed it from an ideal
       source. In the core the dump bus adds 3.0 pF (tt) and 4.5 pF (fast)
       beside the comparator's 2.5 pF, and the same deck with 4.5 pF gave
       -129.9 nA of trip point at fast against +/-127 nA. The clamps'
       347 nA of leakage at fast was folded into the measured sink.
     - binding row judged on the wrong node
     - The bench runs the whole core in calibration, with a small probe
       current into CMP beside the array, and judges the trip point
       against the DAC and sink currents at VCM, so the clamps' net current
       counts. The integration capacitor is gone, the steering switches are
       1 um per LSB at L = 0.13 um (CMP about 2 pF), and the clamps use
       short NMOS devices and a bleed (19 nA of leakage at fast).
     - comparator bench at every corner, +10 and -10 mV on the latch
       (row comparator_offset); crossings record
   * - 22
     - The VCM buffer had no stability bench. Opened in the core with CAL
       and CRST high it had 38.6 deg at fast with 16 uA through the reset
       switch.
     - risks trimmed_fs
     - The second stage runs at 48 uA (MPL 48u/2u, MNCS 24u/1u) with a
       1.4 pF Miller capacitor, in place of 24 uA and 0.5 pF. Opened at
       XMPB's gate in the whole core, the loop kept at least 73.7 deg
       over every corner and crossing, sourcing or sinking 16 uA, and at
       least 85.1 deg once CMP was lightened (case 21).
     - stability bench with 0 and +/-16 uA through the reset switch at
       every corner (row pm_vcm_buffer); crossings record
   * - 23
     - The active clamps are feedback loops while they clamp, and their
       stability was not shown. With CMP lightened to 2 pF the lower clamp
       rang at about 25 MHz through the whole integration at slow.
     - risks function
     - Clamp tails halved to 16 uA, short lower pair and mirrors. The
       clamp bench steps 16, 8 and 16 uA of excess into CMP in the whole
       core; the worst overshoot over the corners and crossings was 10.4 %
       of the step, against 28 and 81 % before (crossings record). The loop
       gain that gave 63 to 98 deg was a design-time run that was not kept.
     - clamps bench at every corner (row clamp_overshoot, at most 25 % of
       the step); crossings record
   * - 24
     - The trim-search bench decided each trial from the sign of the
       reset-switch current at an operating point, so an ideal comparator
       stood in for the latch over the 40 samples that sign
       trimmed_fs_mismatch.
     - binding row judged with an ideal decision
     - The bench runs the logic in d_cosim through reset, the six trials
       (CRST, integration, CSTB, CMPO) and normal mode at code 255 in one
       transient with the transistor comparator, for every sample. It
       prints each trial's settled excess beside the latch's decision.
     - trim_search at slow and fast, 40 samples (row
       trimmed_fs_mismatch)
   * - 25
     - The model's branch weights, steering curve and dump floor were
       fitted to the same core whose sweep they were compared with, so
       model_agreement measured how well a fit interpolates its own data.
     - row judges nothing
     - The model bench takes every parameter from block decks (bias with
       mirror, servos and comparator; array with current_cells; dump
       follower with its select switch; next stage) and runs no core for
       a parameter. The core's 256-code sweep is only the comparison.
     - model bench at every corner (row model_agreement); model mismatch
       record
   * - 26
     - The specification asks for DC sweeps, and the DNL and INL come from
       a transient staircase.
     - record missing
     - `make dc_check` runs DC operating points of the core at ten carry
       codes beside the staircase at the four corners.
     - dc_check record in the design notes
   * - 27
     - At cold ss the NMOS select switch between the dump bus and CMP
       stopped passing 70 mV above VCM. The DAC current collapsed between
       CMP = 0.50 and 0.55 V and servo_out drove VCAS to 0 V, within the
       reach of the old clamps.
     - risks function at slow
     - A PMOS half beside it; the DAC holds its current up to CMP = 0.7 V
       at slow.
     - comparator bench excursions (cmp_high_mv); system bench CMP and
       VCAS checks at every strobe
   * - 28
     - When CAL fell, the reference sink's 25 pF gate pulled VNB down by
       16 mV, so full scale came back 9 % low and took 3.5 us to settle
       after DONE.
     - settling only
     - The sink's gate is its own net, passed to VNB only in calibration.
       Holding that net at VSS in normal mode moved the charge to CAL
       rising (case 29).
     - trim_search reads full scale 1 to 1.5 us after the code reaches
       the lines (rows trimmed_fs_mismatch, trimmed_fs_nominal)

Review of the calibration sign-off, second pass
-----------------------------------------------

A second review of the signed-off circuit read the netlists as a designer
would and reran its cases on one thread each. Cases 29 to 32 are its
findings.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 29
     - When CAL rose, the reference sink's gate net (about 22 pF, held at
       VSS in normal mode) shared its charge with VNB, which fell from
       0.451 to 0.320 V at slow and took 6 to 8 us to recover through
       IREF. A search whose RST_N rose 1 us after CAL decided its first
       trial on +158 nA of excess where the settled excess was -346 nA,
       and ended one step low (trim 31, -0.87 %). The trim-search bench
       compared each decision with the unsettled excess and saw nothing.
     - binding row at risk, wrong decision
     - In normal mode the sink's gate sits on a replica of VNB (four sink
       units at 1 uA, mirrored by a PMOS pair), so the two nets meet
       within a few mV when CAL rises, through an 8 um switch that passes
       the channel charge to VNB at once. When CAL falls, VNBL leaves VNB
       before a slow pull-down turns the cascode off, so the channel's
       charge comes from the replica and IB is left alone.
     - trim_restart at every corner (row trial_error, worst 28 nA), which
       compares each trial's excess at release with an operating point
       at the same trim, for a search right after CAL rises and one
       restarted by a one-period reset; trim_search at every corner (row
       trimmed_fs_nominal)
   * - 30
     - The architecture holds CMP within VCM +/- 0.1 V and no row read the
       excursions. At slow CMP fell 121.6 mV below VCM at trim 0, and at
       slow_hot the sink's cascode XMCREF had 12 mV of VDS above its VDSAT
       at VCM and ran 74.5 mV into triode at the bottom of the trim 0
       excursion. VCM = 0.4 VDD leaves too little room above NR at 1.08 V
       and 85 C.
     - risks the sink's accuracy at the range ends
     - Not mended. The comparator bench prints the excursions and the
       saturation margins of XMCREF and of the cascodes on CMP, with rows
       on each. Three passes (thresholds, RNC and VCM; a 37 mV lower
       threshold; the sink's cascode as a switch) either missed too or
       broke the trip point, the clamps' leakage or the sink's ratio. The
       decisions at those excursions are far from the trip point. The rows
       stand in signoff/pending with their figures (design notes,
       comparator window).
     - comparator bench at every corner (rows cmp_window_low,
       cmp_window_high, cmp_saturation_margin, clamp_leakage); clamps bench
       (row clamp_overshoot)
   * - 31
     - IDD at code 255 was 149.5 uA at tt. Each servo's class-A output sink
       ran at 12 times its own diode, about 20 uA, where servo_ref drives
       2 pF of mirror gates and needs a quarter of that.
     - supply current
     - A sink_units parameter of the servo cell: servo_ref at 5 units with
       a 0.23 pF Miller capacitor, servo_out at 3, both nulling resistors
       at 62 kOhm, and the dump follower's XMPS at half its width. A VREF
       leg of 1 or 2 uA cut servo_ref's crossover at ss_bcs_hot to 0.36 or
       0.51 MHz, so it stays at 4 uA.
     - system bench (row supply_current_budget, 125 uA at tt); make
       block_supply for each block's current; stability bench at every
       corner
   * - 32
     - The datasheet gave IREF as 8 uA and nothing else, while the bias
       levels scale with it. At fast with IREF at 7.2 uA the system bench
       counted six failures: VCAS sat 0.48 V below VDD at every strobe,
       above the architecture's VDD - 0.5 V.
     - range undefined
     - IREF accepts 7.2 to 8.8 uA. The window's top was the reach that
       servo_out was designed for, and servo_out's output pair kept 0.35 V
       of saturation margin there, so the system bench now checks that
       margin (50 mV) and VCAS of at least 0.15 V. At 6.4 and 9.6 uA the
       bench also passed at slow and fast (design-time runs).
     - system bench with IREF at 7.2 and 8.8 uA at slow and fast (rows
       function_iref_range, trimmed_fs_iref_range)

Review of the power-down and recalibration plan
-----------------------------------------------

The plan for power-down and recalibration on command was reviewed before any
of it was drawn, against the specification, the architecture, the earlier
reviews and the circuit as committed (the block netlists from xschem, the
core and top netlists, the logic, the system and trim-search benches and the
design notes). The figures come from hand calculation on the netlists' sizes,
from a small numerical model of servo_out leaving its rail (the input pair as
a tanh, MOUT and the cascodes exponential, M2 as a triode square law, the
Miller capacitor with its nulling resistor), and from one ngspice operating
point. That run held two scratch copies of the core in the planned
power-down state, with the plan's switches added as kit devices, beside the
core as committed in normal mode at code 255 (ff, bcs passives, 1.32 V,
85 C, one thread, 5 s, 2026-12-24). The scratch deck is not kept. No other
circuit simulation was run, and none of the planned benches exists yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix in the circuit
     - Covered by
   * - 33
     - The bias cell already has a net named PD, the drain of XMCP and the
       gate of XMPD and XMPNB that feed NB. A port PD on bias joins that
       net, so in normal mode the logic holds the NB leg's PMOS gates at
       VSS and XMPNB drives NB far above its bias.
     - wrong for the circuit
     - The internal net is renamed (NBP) before the port is added. The
       power-down line keeps the name PD in the logic, the core and every
       block.
     - make netlists; power-down bench (rows idd_power_down, wake_time);
       system bench supply current at code 255 (row
       supply_current_budget)
   * - 34
     - At wake-up both servos leave their VDD rail with the code on the
       lines. Servo_out's sink (3 units, about 4 uA) slews 6 pF of cascode
       gates at 0.67 V/us, and its first stage stays at VDD until S passes
       VREF. Pulling that stage down by the 0.33 V that MOUT needs takes
       0.25 pC out of 0.75 pF (Miller capacitor and MOUT's gate) from a
       5 uA tail, so S falls 40 to 65 mV below VREF and the array current
       peaks 5 to 15 % above its final value (numerical model): 13 to
       37 LSB at code 255, 1.6 to 4.7 LSB at code 32. One LSB at code 255
       is 1.0 to 2.3 mV of S, with M2 at 0.25 to 0.5 V of overdrive and
       0.2 V of VDS. Releasing VCAS a cycle after VG leaves servo_out's own
       recovery as it is.
     - row fails (wake_overshoot), bias step into the load
     - The steering lines sit at code 0 while PD is high and for eight
       cycles after it falls, and the code reaches them on the eighth
       edge. Both loops recover with every branch on the dump bus, the
       normal state of code 0, and OUT sees an ordinary step from code 0.
       The model settles within 1.6 us. DONE is low from the edge that
       sets PD until the code reaches the lines.
     - power-down bench at codes 255 and 32, every corner (rows
       wake_overshoot, wake_time); it also prints the lowest S - VREF
       during the hold
   * - 35
     - After RST_N, CAL is high for the whole reset and two synchroniser
       cycles, at least 3.5 us for the one-period reset of the trim_restart
       bench. The plan's DONE 14 cycles after a RECAL leaves CAL high for
       2 cycles before the first integration, and a pending search starts
       as PD falls, with both loops on their rails (case 34). CAL rising
       also charges the sink cascode's 255 um2 gate from VNC, about 1 pC
       through RISO, which VNB pays back over microseconds. A wrong first
       decision is final: with the settled trim at 40, the search ends at
       31, about 7 % low. A short RST_N pulse during power-down clears PD
       and raises CAL at once, which leaves the same short time.
     - binding row at risk (trimmed_fs), wrong decision
     - A search started by the control register (RECAL, or a pending
       search as PD falls) raises CAL and CRST on the edge that takes the
       write, releases CMP eight edges later and raises DONE 19 cycles
       after the write. RST_N, once VDD and IREF are valid, must be low
       for at least 8 us. The search after power-up keeps its 14 cycles.
     - trim_restart with a RECAL in normal mode and a pending search
       released by PD, each trial's excess at release against the settled
       one (row trial_error); system bench with an 8 us RST_N pulse during
       power-down (rows function, function_typical, trimmed_fs)
   * - 36
     - The plan puts no condition on IREF before a RECAL or before PD is
       cleared, where RST_N waits 10 us after IREF is valid. The sink and
       IB both hang on VNB, so a steady IREF anywhere in 7.2 to 8.8 uA
       gives the same trim, but a moving one does not cancel. The sink
       follows VNB at once, while the DAC follows through servo_ref, M2 and
       servo_out about 1 us later (servo_ref crosses at 0.71 MHz at
       ss_bcs_hot). A reference still rising by 1 % per microsecond puts
       every trial about 1 % off, ten times the 0.1 % that the budget gives
       to settling. Nor does the plan say whether the chip may turn IREF
       off while an instance is powered down.
     - risks trimmed_fs at integration
     - RECAL and the write that clears PD follow the rule of RST_N: IREF
       valid for 10 us and moving by less than 0.1 % over the 19 us of a
       search. IREF may be removed while PD is high. The trim is a code and
       the full scale is ratiometric, so both survive, and PD is cleared
       10 us after IREF returns.
     - system bench with IREF off and on again during power-down and a
       RECAL written exactly 10 us after IREF is valid, the trim and full
       scale after the RECAL judged (rows function, function_typical,
       trimmed_fs)
   * - 37
     - In the planned recovery sequence the first search runs with IREF
       off. VNB, VNC and NB sit at VSS, so the DAC, the sink and the VCM
       buffer carry nothing, and CMP and VCM are two undriven nodes that
       the reset switch ties together. The latch then decides on leakage
       and kickback, close to metastable with nominal devices, so the trim
       can end anywhere, not only at a range end, and the present check
       counts a trim at 0 or 63 as a failure.
     - bench gap
     - None in the circuit. The bench prints the first trim and judges
       nothing on it, then judges the trim and full scale after the RECAL.
     - system bench (rows function, function_typical, trimmed_fs)
   * - 38
     - The plan switches the cascode gates of the IB, VREF and NB legs
       between VNC and VSS. VNC has no source but the IREF pin through RISO
       (about 2 kOhm), so at wake about 60 um2 of gate (XMCF, XMCV, XMCP,
       XMCT5 and XMCH at t = 32) draws about 0.4 pC from a pin of about
       0.5 pF, which falls by some 0.3 V for tens of nanoseconds. A switch
       that makes before it breaks at PD set ties VNC to VSS. PD set during
       a search keeps the sink's gate net on VNB while XMSDR turns the
       sink's cascode off, which is the 16 mV dip of case 28, now on the
       pin. In steady state the pin moved by only -0.55 mV at fast
       (0.4450 V against 0.4456 V in normal mode, 8.017 uA in both).
     - settling only, seen by the chip's reference
     - The legs are cut at their top and the gates on VNC stay as they
       are: a PMOS switch between VDD and the VREF resistor, so VREF, RD
       and the IB and VREF legs fall to VSS and carry nothing, and an NMOS
       switch between XMCP and the NB leg's PMOS diode. The bias cell's
       leakage falls as well (case 40).
     - power-down bench, the pin's shift from normal mode and its largest
       excursion at both PD edges and at PD set during a search (new rows
       iref_shift_mv, at most 5 mV, and iref_step_mv, at most 50 mV)
   * - 39
     - Two blocks are not off as the plan words them. Pulling RP to VDD, as
       XMPBOFF does for PB, leaves XMRB (gate on VNB) sinking its 1 uA of
       replica current through the pull-up. The dump follower's OTA output
       floats with XCC on it, at 0.6 mV at fast where leakage sets it and
       at no defined level when cold, so MF may start off with 64 uA
       arriving on the dump bus.
     - supply current in power-down, start-up state undefined
     - A series NMOS switch in XMRB's drain cuts the replica, as in the
       scratch run. The follower's existing output switch (XMOFF) takes CAL
       or PD, so SINK rests at its floor and the follower wakes in its
       calibration state.
     - power-down bench at every corner (rows idd_power_down,
       wake_overshoot)
   * - 40
     - The plan gives no limit for idd_power_down or out_power_down. In the
       scratch run the planned power-down drew 1.93 uA at fast with the
       lines at code 0 and 1.97 uA with code 255 kept on them: bias 1.02,
       servo_ref 0.32, servo_out 0.23, current cells 0.17 to 0.21,
       comparator 0.14 and dump follower 0.05 uA. Most of the bias share
       is 65 um of L = 1 um cascode under a drain near VDD (12 nA/um at
       VGS = 0 in the same run), and most of the servos' share is their sinks
       under outputs held at VDD (L = 4 um, 5.3 nA/um). OUT carried 30 nA
       (0.12 LSB) with the code kept and 4.3 nA with the lines at code 0.
       The IREF pin keeps its 8 uA, which the chip's reference still
       supplies, and the logic's leakage (about 0.1 uA, some 35 flops at
       2.4 nA in the kit's slow, 125 C Liberty) is in no figure.
     - rows without limits
     - With the legs cut at their top (case 38) the bias cell leaks little,
       about 1 uA in all by subtraction, and the lines at code 0
       (case 34) keep OUT at a few nA. The datasheet gives IDD and the
       IREF pin current in power-down separately.
     - power-down bench at every corner (rows idd_power_down, at most
       2 uA, and out_power_down, at most 0.1 LSB); the logic's leakage
       added from the Liberty, since d_cosim draws none
   * - 41
     - The plan calls RECAL unstored, yet PD set during a search leaves a
       pending search, and the trim register then holds a partial result
       (the bits decided so far and the trial bit). Read literally, a later
       control write with D0 = 1 and D1 = 0, such as a chip asserting PD
       again, starts nothing and could drop the pending search, and the
       instance would wake on the partial trim with DONE high.
     - risks trimmed_fs
     - Pending is a stored bit, set by RECAL and by PD set during a
       search, and cleared only when its search starts or by RST_N. No
       control write clears it.
     - logic bench: PD during a search, writes with D0 = 1 and D1 = 0,
       then PD cleared, with DONE and the restarted search checked;
       system bench sequence (rows function, function_typical)
   * - 42
     - During a recalibration every branch goes to the comparator, so OUT
       carries nothing from the write until the code reaches the lines,
       about 20 us with the fix of case 35, and the block that the instance
       biases loses its bias for that time.
     - integration
     - None in the circuit, because the comparator weighs the whole array.
       The datasheet states it, and a chip recalibrates an instance only
       while its load can go without bias.
     - system bench, OUT averaged over the search after the RECAL below
       0.5 LSB (rows function, function_typical)

Checked and found sound: writes to other IDs during a recalibration (the
address decode is unchanged), a code write during a search or the wake hold
(kept, as after reset), and the start of servo_ref at 1.08 V, where the IB
legs pull RD about 0.76 V below VDD before M1 conducts and cut its NMOS pair
off. The class-A sink is biased from NB alone, so it pulls VG down and the
loop cannot stick. CAL and PD change on one rising edge when PD is set
during a search or cleared with a search pending. Both come from flops and
reach the core through the same bridges, and CSTB, which the falling edge
takes from the trial sequence, stays low once the abort has cleared it,
provided the abort takes priority over the sequence. The sequences above add
about 150 us to the system bench's 128 us, so its run roughly doubles at
each corner (2 min 16 s at tt today).
