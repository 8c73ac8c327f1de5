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
     - Cascodes widened to 6 um per LSB at L = 1 um (less DIBL). The
       dump-side steering switches are a quarter of the OUT-side width, so
       their VSG holds every dump-side drain near the middle of the OUT
       range. Block bench result: 0.56 to 1.06 LSB at OUT = VDD - 0.4 V over
       the four corners, 0.1 LSB or less at OUT = 0 V.
     - linearity_out bench, OUT held at 0 V and at VDD - 0.4 V at every
       corner (project rows dnl_out_extremes, inl_out_extremes)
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
