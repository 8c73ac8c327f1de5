# Crossings

The corners that CI runs are tt, slow, slow_hot and fast. Before we count them as closed, we ran every bench once at the crossings that the specification's ranges allow: fast transistors at low supply at both temperature ends, the skewed processes at low supply at both ends, and passives against transistors (ss with bcs resistors and capacitors at both ends, ff with wcs at 1.32 V and 85 C). Slow and cold is the slow corner itself. The crossings are corners of `benches/crossings.toml`, which includes the sign-off configuration, and they are run with `signoff sim`, outside CI. All figures are schematic, with the unit array as schematic too, on the circuit with the dump follower. The tables were printed by `tools/crossings_table.py` and from the runs' logs.

| Crossing | Process | VDD (V) | Temperature (C) | Passives |
|---|---|---|---|---|
| ff_low_hot | ff | 1.08 | 85 | bcs |
| ff_low_cold | ff | 1.08 | -40 | bcs |
| sf_low_cold | sf | 1.08 | -40 | typical |
| sf_low_hot | sf | 1.08 | 85 | typical |
| fs_low_cold | fs | 1.08 | -40 | typical |
| fs_low_hot | fs | 1.08 | 85 | typical |
| ss_bcs_cold | ss | 1.08 | -40 | bcs |
| ss_bcs_hot | ss | 1.08 | 85 | bcs |
| ff_wcs | ff | 1.32 | 85 | wcs |

## Core benches

Command (`make crossings` runs the same; wall time 20 min on 4 of 8 shared cores, 73 CPU minutes):

    signoff sim benches/crossings.toml linearity linearity_out stability comparator system \
      --corner ff_low_hot,ff_low_cold,sf_low_cold,sf_low_hot,fs_low_cold,fs_low_hot,ss_bcs_cold,ss_bcs_hot,ff_wcs \
      --samples 0 -j 4 --out build/sim/crossings

Every sweep converged at every code, including linearity_out at ff_low_hot, where the DC sweep of the first cut lost its operating point at code 152. The pm rows give the 0 and 5 pF values.

| Row | ff_low_hot | ff_low_cold | sf_low_cold | sf_low_hot | fs_low_cold | fs_low_hot | ss_bcs_cold | ss_bcs_hot | ff_wcs |
|---|---|---|---|---|---|---|---|---|---|
| dnl (LSB) | 0.003421 | 0.001929 | 0.0035 | 0.003913 | 0.003627 | 0.002484 | 0.01143 | 0.003802 | 0.01068 |
| trimmed_fs (%) | -0.255 | -0.3062 | -0.267 | -0.2113 | 0.05432 | 0.1413 | -0.09912 | -0.2408 | -0.2424 |
| search_cycles (cycles) | 14 | 14 | 14 | 14 | 14 | 14 | 14 | 14 | 14 |
| pm_servo_ref (deg) | 74.02 / 74.02 | 63.51 / 63.49 | 62.84 / 62.82 | 76.28 / 76.27 | 59.42 / 59.41 | 75.02 / 75.01 | 70.87 / 70.85 | 78.45 / 78.45 | 69.86 / 69.84 |
| pm_servo_out (deg) | 69.03 / 69.19 | 72.2 / 72.3 | 81.52 / 81.58 | 76.14 / 76.23 | 79.37 / 79.4 | 74.37 / 74.47 | 78.24 / 78.24 | 73.78 / 73.91 | 77.04 / 77.11 |
| supply_current (uA) | 129.6 | 135 | 142.2 | 132.6 | 135.9 | 129.4 | 143.7 | 132.7 | 133.9 |
| function_typical (count) | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| function (count) | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| dnl_out_extremes (LSB) | 0.001589 | 0.00141 | 0.002409 | 0.00218 | 0.00292 | 0.002364 | 0.01142 | 0.002713 | 0.006465 |
| inl_out_extremes (LSB) | 0.03027 | 0.02011 | 0.03053 | 0.04153 | 0.03524 | 0.03662 | 0.1974 | 0.04695 | 0.1662 |
| comparator_offset (nA) | -88.87 | -73.24 | -79.1 | -63.48 | -79.1 | -73.24 | -83.01 | -63.48 | -77.15 |
| inl_out_nominal (LSB) | 0.03027 | 0.02011 | 0.03053 | 0.04153 | 0.03524 | 0.03662 | 0.1974 | 0.04695 | 0.1662 |
| pm_dump_follower (deg) | 72.34 / 72.34 | 71.46 / 71.46 | 73.96 / 73.96 | 74.75 / 74.75 | 74.51 / 74.51 | 75.11 / 75.11 | 72.93 / 72.93 | 74 / 74 | 74.11 / 74.11 |

Verdict: every row of the specification and every project row is met at every crossing. The largest INL at the ends of the OUT range is 0.197 LSB (ss_bcs_cold, OUT at 0 V), against 0.75 LSB. The lowest phase margin is servo_ref's 59.4 deg at fs_low_cold.

## Block benches

Command (`make blocks` runs the same; wall time 1.2 min on 4 cores), which also ran the four CI corners:

    signoff sim benches/crossings.toml bias_check servo_loop dump_follower unit_array \
      --corner tt,slow,slow_hot,fast,ff_low_hot,ff_low_cold,sf_low_cold,sf_low_hot,fs_low_cold,fs_low_hot,ss_bcs_cold,ss_bcs_hot,ff_wcs \
      --samples 0 -j 4 --out build/sim/blocks

| Bench, figure | tt | slow | slow_hot | fast | ff_low_hot | ff_low_cold | sf_low_cold | sf_low_hot | fs_low_cold | fs_low_hot | ss_bcs_cold | ss_bcs_hot | ff_wcs |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| bias_check.ib_t32_ua | 8.104 | 8.302 | 8.376 | 7.933 | 7.879 | 7.728 | 8.044 | 8.132 | 8.047 | 8.162 | 7.724 | 7.817 | 8.496 |
| bias_check.trim_dnl_steps | 0.02913 | 0.04122 | 0.02031 | 0.0827 | 0.07329 | 0.04472 | 0.04305 | 0.01983 | 0.04231 | 0.0603 | 0.04208 | 0.02362 | 0.0832 |
| bias_check.half_step_pct | 50.41 | 50.82 | 50.26 | 48.58 | 48.61 | 50.69 | 50.84 | 50.12 | 50.71 | 49.34 | 50.97 | 50.32 | 48.49 |
| bias_check.vref_drop_mv | 200.1 | 217.2 | 222 | 182.6 | 181.8 | 178 | 197.6 | 202 | 197.7 | 201.9 | 178 | 182 | 222.8 |
| bias_check.vcm_v | 0.4756 | 0.4276 | 0.4269 | 0.5238 | 0.4279 | 0.4284 | 0.4282 | 0.4276 | 0.4277 | 0.427 | 0.4267 | 0.426 | 0.5244 |
| servo_loop.pm_worst_deg | 68.73 | 65.23 | 77.56 | 67.75 | 69.22 | 62.08 | 66.51 | 75.65 | 61.09 | 73.2 | 72.39 | 74.43 | 63.56 |
| servo_loop.ugf_ref_mhz | 1.376 | 2.477 | 0.7818 | 0.9525 | 0.7184 | 1.806 | 1.917 | 0.7296 | 2.298 | 0.8186 | 1.479 | 0.3822 | 1.466 |
| servo_loop.gain_ref_db | 48.79 | 52.52 | 40.03 | 44.6 | 40.28 | 48.57 | 50.46 | 42.5 | 50.78 | 41.62 | 46.61 | 22.3 | 50.06 |
| servo_loop.settle_ns | 355.6 | 238.3 | 397.5 | 368.4 | 361.3 | 306.3 | 274.8 | 421.9 | 286.4 | 314.8 | 205.3 | 722.6 | 421.5 |
| dump_follower.error_full_mv | -1.248 | 4.084 | 1.909 | -6.219 | -1.93 | 0.6605 | 2.226 | -0.1694 | 2.483 | 0.08506 | 4.084 | 1.909 | -6.219 |
| dump_follower.error_empty_mv | -3.422 | 1.932 | -1.264 | -8.414 | -4.709 | -1.239 | 0.225 | -3.114 | 0.4374 | -2.889 | 1.932 | -1.264 | -8.414 |
| dump_follower.floor_full_v | 0.438 | 0.5088 | 0.4537 | 0.3631 | 0.3619 | 0.4173 | 0.4436 | 0.3948 | 0.4861 | 0.4277 | 0.5088 | 0.4537 | 0.3631 |
| dump_follower.track_from_v | 0.53306 | 0.6173 | 0.56086 | 0.45648 | 0.45072 | 0.49381 | 0.54457 | 0.48829 | 0.56484 | 0.5238 | 0.6173 | 0.56086 | 0.45648 |
| dump_follower.idd_ua | 17.43 | 15.32 | 16.14 | 19.25 | 17.65 | 17 | 16 | 16.75 | 16.3 | 17.03 | 15.32 | 16.14 | 19.25 |
| unit_array.weight_error_lsb | 5.699e-09 | 5.765e-09 | 5.208e-09 | 9.007e-09 | 8.568e-09 | 7.356e-09 | 5.936e-09 | 5.555e-09 | 4.506e-09 | 3.917e-09 | 3.592e-09 | 2.916e-09 | 8.91e-09 |
| unit_array.itot_ua | 64 | 64 | 64 | 64 | 64 | 64 | 64 | 64 | 64 | 64 | 64 | 64 | 64 |

Verdict: every block works at every crossing. The dump follower has no resistor, so its figures repeat between corners that differ in passives only. The unit array's nominal weight error is exact to 1e-8 LSB; its mismatch row is in the array's own sign-off.

Two figures are weaker than the plan's budgets, though no row misses:

- At ss_bcs_hot, VG sits at 0.22 V and servo_ref's output sink leaves saturation. Its amplifier gain falls to 43 dB, the block bench's loop crosses at 0.38 MHz and settles to 0.1% in 723 ns, against the 0.8 MHz that the plan budgets for one-cycle settling. In the core the loop crosses at 0.51 MHz. The system bench at that crossing still trims to -0.24% with 14 search cycles.
- The dump follower tracks OUT within 5 mV only above 0.62 V at slow (0.46 V at fast). Below that the dump side rests at one VSG of its sink device, which costs up to 0.21 LSB of INL with OUT at 0 V (linearity_out at slow).

## Loops at both supply ends

The stability bench now opens five loops in the whole core, and we ran it with the servo loop block bench, the clamp bench and the VCM load deck at the four corners, at the crossings above and at seven more crossings at 1.32 V. The first runs were made on the circuit as it stood (commit 628092f) with the new benches, and the second after the changes to the VCM buffer and the servo described below.

| Crossing | Process | VDD (V) | Temperature (C) | Passives |
|---|---|---|---|---|
| ss_high_cold | ss | 1.32 | -40 | wcs |
| ss_high_hot | ss | 1.32 | 85 | wcs |
| sf_high_cold | sf | 1.32 | -40 | typical |
| sf_high_hot | sf | 1.32 | 85 | typical |
| fs_high_cold | fs | 1.32 | -40 | typical |
| fs_high_hot | fs | 1.32 | 85 | typical |
| ff_high_cold | ff | 1.32 | -40 | bcs |

At the time `make blocks` and `make crossings` did not list these crossings, the clamp bench or the VCM load deck, so the runs were made with these commands (CORNERS stands for tt, slow, slow_hot and fast, the nine crossings of the first table and the seven above, comma-separated):

    signoff sim benches/crossings.toml stability servo_loop --corner CORNERS --samples 0 --at cload=0,5e-12 -j 1 --out build/sim/loops
    signoff sim benches/crossings.toml servo_loop clamps vcm_load bias_check --corner CORNERS --samples 0 -j 1 --out build/sim/blocks
    signoff sim signoff/bietra.toml system compliance --corner tt,slow --samples 0 -j 1 --out build/sim/system

Each run used one core, with one other simulation beside it on the shared machine. The loop runs took 38 min before the change (stability and servo_loop) and 37 min after it (stability alone), the block benches 15 and 18 min, and the system and compliance runs 4.7 min.

### What the benches open

- **VCM buffer.** Its loop closes inside the bias cell at XMPB's gate, which no port reaches. While the loop is open, the bench scales XMPB down to nothing (mult 1e-9) and puts a device of XMPB's size on XMPB's drain and source, whose gate reaches VCM through the same 1 TH and 1 TF break as the other loops. The run is void if the two devices' currents per unit of mult differ by more than 1 %. CAL and CRST are high and the code is 0, so CMP and the dump bus hang on VCM through the reset switch. Trims 0, 32 and 63 put the DAC about 16 uA below the reference sink, near it and 14 to 15 uA above it, and each case prints the switch current beside its margin. At slow and ss_bcs_cold the switch carries only 7.8 uA at trim 63, because the switch's PMOS barely conducts there and CMP rises by the switch drop until the upper clamp takes the rest. The row pm_vcm_buffer holds the worst of the three cases at 55 deg.
- **VCM load range.** `benches/vcm_load.sp` opens the same loop in the bias cell alone, with a reset switch of the comparator's sizes and a bench capacitor of 1.5, 3, 5 and 8 pF for CMP and the dump bus, and bench mirrors that source and sink 16 uA through the switch.
- **Clamps.** `benches/clamps.sp` runs the whole core in calibration at trim 32 and code 0, so the DAC and the reference sink nearly cancel. A bench mirror sources (upper clamp, XMNCU) or sinks (lower clamp, XMPCL) 16 uA into CMP when CRST falls at 1 us, steps to 8 uA at 1.5 us and back to 16 uA at 2 us. `tools/clamp_steps.py` reads CMP - VCM and gives the overshoot and the ring back in percent of each step, the turning points beyond 1 % of the step, the peak above the clamped level after CRST falls (entry) and the clamped levels. Overshoot and ring are counted only after the response first reaches its settled level, so a response that creeps up has none.

### Changes

- **VCM buffer.** MPL and MNCS now carry 48 uA (MPL 48u/2u, MNCS 24u/1u) in place of 24 uA, and the Miller capacitor CC is 30 um square (1.4 pF) in place of 18 um (0.5 pF). Sourcing 16 uA had left MNCS with 6.7 to 8 uA, so the output pole that CMP and the dump bus load behind the switch fell to near the crossover. The buffer draws 24 uA more, during calibration only.
- **Servo.** MOUT went from L = 1 um to 0.5 um at the same width. Its gate load on the first stage had cost servo_ref about 12 deg at slow. The sink MSINK (96u/4u) now takes its gate from a diode of its own (MND, 8u/4u), fed from one NB unit through a PMOS mirror, so it runs at about a quarter of its former current density and stays saturated down to 0.15 V at ss_bcs_hot. The Miller capacitor went from l = 12 um to 11 um, which takes servo_ref to 0.20 pF and servo_out to 0.55 pF. Each servo draws about 6 uA more at tt.

### Results

Before the change, the VCM buffer stayed under 55 deg at 15 of the 20 corners and crossings, each time while sourcing, and fell to 39.4 deg at fast. With 8 pF on CMP in the load deck it fell to 38.9 deg. Servo_ref met its row everywhere but stayed under 60 deg at slow (59.3), fs_low_cold (59.4), ss_high_cold (56.6) and fs_high_cold (57.2). Its crossover was 0.77 MHz at fast, and at ss_bcs_hot, trim 63, its sink left saturation and the loop gain fell to 28 dB.

After the change every loop has at least 60 deg at every corner and crossing, except the lower clamp (below):

| Loop | Worst margin (deg) | Where | Crossover, lowest case (MHz) | Loop gain at 10 Hz, lowest case (dB) |
|---|---|---|---|---|
| servo_ref | 64.8 | slow | 0.70 to 4.46 | 36.2 to 54.3 |
| servo_out | 79.9 | ss_bcs_hot | 1.49 to 3.36 | 54.9 to 60.4 |
| dump follower | 69.3 | ff_high_cold | 0.98 to 2.29 | 28.0 to 32.4 |
| VCM buffer, whole core | 73.7 | fast, sourcing 15.4 uA | 2.08 to 3.89 | 40.9 to 57.6 |
| VCM buffer, 1.5 to 8 pF on CMP | 73.2 | fast, 8 pF | 2.10 to 3.82 | |

- Servo_ref crosses at 0.84 MHz at fast, above the 0.8 MHz that one-cycle settling needs. Two crossings at 1.08 V and 85 C stay lower, 0.78 MHz at ff_low_hot and 0.70 MHz at ss_bcs_hot, because M1's gain from VG is lowest there. Raising them further costs margin at slow, the lowest of servo_ref. In scratch runs of servo_ref alone, shortening the Miller capacitor from l = 12 um to 11 um raised the crossover at fast from 0.77 to 0.82 MHz and took 3.6 deg at slow. The block bench settles to 0.1 % within 136 to 629 ns after a 12.5 % step (205 to 723 ns before), the slowest at ss_bcs_hot.
- At ss_bcs_hot the sink's VDS is 0.24 V at trim 32 and 0.15 V at trim 63 against a VDsat of 0.145 V (0.18 V before), in a scratch copy of the stability bench that prints the sink's operating point, and the loop gain at trim 63 is 36 dB. At trim 63 VG itself sits at 0.15 V, the lowest VG that the architecture's budgets ask servo_ref to reach, so no sink can have much more room there.
- The VCM buffer moves VCM by 0.7 to 1.2 mV when it sinks 16 uA and by 0.9 to 1.6 mV when it sources 16 uA (bias_check).
- The lower clamp still rang on this circuit. Its step overshoot was 17.7 to 81.2 % with two to six turning points, worst at the cold crossings at 1.32 V, and the upper clamp overshot by up to 28.3 % (fs_high_cold). The comparator rework below mends both.
- The dump follower is unchanged, and its margins moved by at most 0.3 deg.

The system bench at tt and slow and the compliance bench at slow hold every row after the change:

| Figure | tt before | tt after | slow before | slow after |
|---|---|---|---|---|
| failures (count) | 0 | 0 | 0 | 0 |
| fs_error_pct (%) | -0.18 | +0.149 | -0.13 | -0.107 |
| search_cycles (cycles) | 14 | 14 | 14 | 14 |
| idd_ua at code 255 (uA) | 136 | 149.4 | | 135.7 |
| compliance fs_shift_lsb (LSB) | | | 0.003 | 0.0028 |

The supply current rose by 13 uA at tt, 6 uA in each servo. The figures before the change are those of the clean-clone CI run of 2026-12-23.

In the four sign-off corners the stability bench took 7 min 49 s for its eight runs (59 s a run, with one other simulation on the machine), against about 45 s a run before. The three VCM cases alone take 12 s at tt.

### Tables

Each figure is the worst of the loop's cases and of 0 and 5 pF on OUT: margin and crossover the lowest, loop gain the lowest at 10 Hz. The VCM tables give the switch current of each case after the change (positive into VCM). Clamp overshoot and ring are for the step from 8 to 16 uA, in percent of the step.

#### servo_ref

| Corner | Margin before (deg) | after | Crossover before (MHz) | after | Gain before (dB) | after |
|---|---|---|---|---|---|---|
| tt | 71.0 | 79.0 | 1.32 | 1.49 | 48.0 | 45.7 |
| slow | 59.3 | 64.8 | 3.28 | 3.86 | 54.0 | 52.5 |
| slow_hot | 77.0 | 82.2 | 0.94 | 1.09 | 44.3 | 43.8 |
| fast | 73.4 | 83.2 | 0.77 | 0.84 | 42.2 | 39.8 |
| ff_low_hot | 74.0 | 82.7 | 0.70 | 0.78 | 39.9 | 37.8 |
| ff_low_cold | 63.5 | 73.1 | 1.80 | 2.05 | 48.0 | 46.1 |
| sf_low_cold | 62.8 | 68.9 | 2.26 | 2.65 | 51.3 | 49.4 |
| sf_low_hot | 76.3 | 82.6 | 0.80 | 0.90 | 43.4 | 41.1 |
| fs_low_cold | 59.4 | 68.1 | 2.49 | 2.94 | 50.8 | 49.2 |
| fs_low_hot | 75.0 | 82.9 | 0.84 | 0.95 | 42.3 | 41.0 |
| ss_bcs_cold | 70.9 | 74.2 | 1.70 | 1.98 | 47.7 | 46.5 |
| ss_bcs_hot | 78.4 | 82.8 | 0.51 | 0.70 | 28.2 | 36.2 |
| ff_wcs | 69.8 | 81.6 | 1.21 | 1.34 | 47.8 | 45.5 |
| ss_high_cold | 56.6 | 65.1 | 3.78 | 4.46 | 56.2 | 54.3 |
| ss_high_hot | 76.0 | 82.7 | 1.07 | 1.21 | 48.6 | 46.0 |
| sf_high_cold | 60.5 | 68.8 | 2.56 | 3.00 | 53.1 | 51.1 |
| sf_high_hot | 75.5 | 83.1 | 0.88 | 0.99 | 45.8 | 43.1 |
| fs_high_cold | 57.2 | 68.1 | 2.81 | 3.32 | 53.0 | 51.0 |
| fs_high_hot | 74.4 | 83.6 | 0.93 | 1.03 | 45.6 | 43.2 |
| ff_high_cold | 61.9 | 73.2 | 1.98 | 2.26 | 49.9 | 47.7 |

#### servo_out

| Corner | Margin before (deg) | after | Crossover before (MHz) | after | Gain before (dB) | after |
|---|---|---|---|---|---|---|
| tt | 77.3 | 85.6 | 2.01 | 2.21 | 60.4 | 57.8 |
| slow | 88.0 | 90.1 | 2.48 | 2.64 | 60.6 | 58.7 |
| slow_hot | 81.0 | 86.2 | 1.37 | 1.49 | 58.5 | 55.8 |
| fast | 69.1 | 81.6 | 1.77 | 2.00 | 58.8 | 56.3 |
| ff_low_hot | 69.0 | 80.3 | 1.65 | 1.86 | 57.4 | 54.9 |
| ff_low_cold | 72.2 | 82.6 | 2.76 | 3.07 | 60.0 | 57.9 |
| sf_low_cold | 81.5 | 86.6 | 2.56 | 2.76 | 60.7 | 58.5 |
| sf_low_hot | 76.1 | 83.3 | 1.50 | 1.65 | 58.5 | 55.6 |
| fs_low_cold | 79.3 | 86.9 | 2.67 | 2.91 | 59.9 | 58.0 |
| fs_low_hot | 74.3 | 83.5 | 1.55 | 1.72 | 58.0 | 55.5 |
| ss_bcs_cold | 78.2 | 81.9 | 2.56 | 2.77 | 59.6 | 57.9 |
| ss_bcs_hot | 73.8 | 79.9 | 1.54 | 1.69 | 57.9 | 55.4 |
| ff_wcs | 77.0 | 88.6 | 1.65 | 1.85 | 59.4 | 57.0 |
| ss_high_cold | 88.9 | 93.0 | 2.79 | 2.97 | 62.6 | 60.4 |
| ss_high_hot | 81.4 | 88.0 | 1.55 | 1.69 | 60.8 | 57.9 |
| sf_high_cold | 81.8 | 88.9 | 2.83 | 3.06 | 62.3 | 60.0 |
| sf_high_hot | 76.3 | 84.8 | 1.63 | 1.80 | 60.0 | 57.2 |
| fs_high_cold | 79.8 | 89.4 | 2.95 | 3.22 | 61.8 | 59.7 |
| fs_high_hot | 74.6 | 85.0 | 1.68 | 1.87 | 59.9 | 57.3 |
| ff_high_cold | 72.4 | 84.8 | 3.01 | 3.36 | 61.4 | 59.2 |

#### dump follower

| Corner | Margin before (deg) | after | Crossover before (MHz) | after | Gain before (dB) | after |
|---|---|---|---|---|---|---|
| tt | 74.0 | 74.0 | 1.55 | 1.55 | 32.0 | 32.0 |
| slow | 76.2 | 76.1 | 1.00 | 1.00 | 27.9 | 28.0 |
| slow_hot | 77.0 | 77.0 | 0.98 | 0.98 | 29.8 | 29.8 |
| fast | 70.6 | 70.9 | 1.67 | 1.67 | 32.0 | 32.0 |
| ff_low_hot | 72.3 | 72.3 | 1.52 | 1.51 | 31.9 | 31.9 |
| ff_low_cold | 71.5 | 71.5 | 2.00 | 2.00 | 31.9 | 31.9 |
| sf_low_cold | 74.0 | 74.0 | 1.65 | 1.65 | 32.0 | 32.0 |
| sf_low_hot | 74.8 | 74.8 | 1.26 | 1.26 | 31.9 | 31.9 |
| fs_low_cold | 74.5 | 74.5 | 1.44 | 1.44 | 29.5 | 29.4 |
| fs_low_hot | 75.1 | 75.1 | 1.22 | 1.22 | 31.3 | 31.3 |
| ss_bcs_cold | 72.9 | 72.9 | 1.21 | 1.22 | 27.9 | 28.0 |
| ss_bcs_hot | 74.0 | 74.0 | 1.18 | 1.18 | 29.8 | 29.9 |
| ff_wcs | 74.1 | 74.3 | 1.38 | 1.38 | 32.0 | 32.0 |
| ss_high_cold | 75.2 | 75.2 | 1.70 | 1.70 | 32.0 | 32.0 |
| ss_high_hot | 75.8 | 75.8 | 1.24 | 1.24 | 32.2 | 32.1 |
| sf_high_cold | 72.3 | 72.3 | 1.98 | 1.98 | 32.4 | 32.4 |
| sf_high_hot | 73.4 | 73.5 | 1.45 | 1.45 | 32.3 | 32.3 |
| fs_high_cold | 72.9 | 73.0 | 1.93 | 1.93 | 28.1 | 28.0 |
| fs_high_hot | 73.8 | 73.9 | 1.42 | 1.42 | 31.6 | 31.6 |
| ff_high_cold | 69.2 | 69.3 | 2.29 | 2.29 | 31.8 | 31.8 |

#### VCM buffer

| Corner | Margin before (deg) | after | Crossover before (MHz) | after | Gain before (dB) | after |
|---|---|---|---|---|---|---|
| tt | 46.4 | 81.6 | 4.88 | 2.98 | 53.4 | 55.0 |
| slow | 68.2 | 90.4 | 6.25 | 2.67 | 36.4 | 40.9 |
| slow_hot | 55.9 | 82.9 | 4.12 | 2.08 | 47.8 | 51.9 |
| fast | 39.4 | 73.7 | 4.01 | 2.87 | 50.1 | 53.7 |
| ff_low_hot | 44.9 | 76.5 | 4.17 | 2.84 | 49.5 | 52.7 |
| ff_low_cold | 51.6 | 83.4 | 6.87 | 3.79 | 54.8 | 56.1 |
| sf_low_cold | 62.2 | 87.6 | 6.98 | 3.11 | 40.3 | 44.3 |
| sf_low_hot | 49.1 | 80.4 | 4.11 | 2.52 | 50.9 | 53.0 |
| fs_low_cold | 57.9 | 86.0 | 6.86 | 3.35 | 55.0 | 56.3 |
| fs_low_hot | 48.8 | 81.6 | 4.33 | 2.56 | 50.6 | 53.0 |
| ss_bcs_cold | 66.2 | 88.2 | 7.67 | 3.26 | 36.9 | 42.3 |
| ss_bcs_hot | 53.9 | 82.0 | 5.05 | 2.52 | 43.1 | 48.9 |
| ff_wcs | 41.2 | 77.4 | 3.64 | 2.42 | 50.5 | 53.8 |
| ss_high_cold | 53.6 | 87.2 | 6.23 | 3.27 | 56.4 | 57.6 |
| ss_high_hot | 44.0 | 80.2 | 3.82 | 2.37 | 52.3 | 54.2 |
| sf_high_cold | 46.8 | 81.6 | 5.64 | 3.54 | 56.2 | 57.4 |
| sf_high_hot | 39.8 | 76.0 | 3.77 | 2.60 | 52.0 | 54.1 |
| fs_high_cold | 47.2 | 83.9 | 6.22 | 3.60 | 56.2 | 57.4 |
| fs_high_hot | 41.2 | 77.5 | 3.94 | 2.60 | 51.4 | 54.0 |
| ff_high_cold | 40.6 | 77.8 | 5.69 | 3.89 | 56.0 | 57.3 |

#### VCM buffer by case

| Corner | Sourcing: switch (uA) | margin before | after | Balanced: switch (uA) | margin before | after | Sinking: switch (uA) | margin before | after |
|---|---|---|---|---|---|---|---|---|---|
| tt | -16.4 | 46.4 | 81.6 | -0.7 | 60.6 | 83.0 | 14.5 | 65.8 | 83.2 |
| slow | -16.1 | 68.2 | 91.1 | -0.4 | 78.8 | 90.4 | 7.8 | 90.5 | 94.5 |
| slow_hot | -16.2 | 55.9 | 85.5 | -0.7 | 67.9 | 85.0 | 14.2 | 77.1 | 82.9 |
| fast | -15.4 | 39.4 | 73.7 | -0.5 | 51.3 | 77.2 | 14.0 | 56.9 | 79.2 |
| ff_low_hot | -15.4 | 44.9 | 76.5 | -0.6 | 57.3 | 78.8 | 13.7 | 62.6 | 79.9 |
| ff_low_cold | -16.3 | 51.6 | 84.1 | -0.6 | 65.8 | 84.3 | 14.6 | 71.9 | 83.4 |
| sf_low_cold | -16.2 | 62.2 | 88.8 | -0.4 | 75.0 | 87.6 | 12.2 | 86.7 | 90.7 |
| sf_low_hot | -16.3 | 49.1 | 80.4 | -0.8 | 63.2 | 81.4 | 14.1 | 69.6 | 81.5 |
| fs_low_cold | -16.3 | 57.9 | 87.9 | -0.5 | 70.7 | 88.5 | 14.7 | 75.5 | 86.0 |
| fs_low_hot | -15.8 | 48.8 | 81.6 | -0.7 | 61.5 | 82.7 | 13.9 | 66.1 | 82.5 |
| ss_bcs_cold | -16.3 | 66.2 | 88.8 | -0.6 | 77.0 | 88.2 | 7.9 | 88.7 | 92.9 |
| ss_bcs_hot | -16.6 | 53.9 | 83.2 | -1.2 | 66.8 | 82.7 | 13.5 | 75.8 | 82.0 |
| ff_wcs | -15.1 | 41.2 | 77.4 | -0.1 | 53.0 | 80.7 | 14.5 | 58.8 | 82.5 |
| ss_high_cold | -16.2 | 53.6 | 87.3 | -0.3 | 66.3 | 88.0 | 15.0 | 69.6 | 87.2 |
| ss_high_hot | -16.3 | 44.0 | 80.2 | -0.6 | 57.7 | 82.3 | 14.5 | 62.8 | 83.2 |
| sf_high_cold | -16.3 | 46.8 | 81.6 | -0.4 | 60.5 | 83.5 | 15.0 | 65.9 | 84.3 |
| sf_high_hot | -16.4 | 39.8 | 76.0 | -0.8 | 53.8 | 79.3 | 14.3 | 59.6 | 81.0 |
| fs_high_cold | -16.3 | 47.2 | 83.9 | -0.4 | 60.7 | 85.5 | 14.9 | 65.1 | 85.9 |
| fs_high_hot | -15.8 | 41.2 | 77.5 | -0.6 | 54.3 | 80.3 | 14.2 | 59.8 | 81.8 |
| ff_high_cold | -16.4 | 40.6 | 77.8 | -0.5 | 55.5 | 80.8 | 14.8 | 61.5 | 82.4 |

#### VCM buffer over the CMP load

| Corner | Worst before (deg) | after | 1.5 pF before | after | 8 pF before | after | Lowest crossover before (MHz) | after | VCM shift sinking / sourcing 16 uA after (mV) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 46.7 | 79.2 | 62.6 | 89.6 | 46.7 | 79.2 | 4.39 | 2.89 | 0.9 / -1.2 |
| slow | 70.0 | 88.7 | 76.7 | 93.3 | 70.2 | 88.7 | 5.89 | 2.92 | 0.7 / -0.9 |
| slow_hot | 55.9 | 82.9 | 68.9 | 90.0 | 55.9 | 82.9 | 3.81 | 2.10 | 1.2 / -1.5 |
| fast | 38.9 | 73.2 | 55.5 | 86.9 | 38.9 | 73.2 | 3.80 | 2.84 | 1.2 / -1.6 |
| ff_low_hot | 43.9 | 75.2 | 58.3 | 87.2 | 43.9 | 75.2 | 3.89 | 2.77 | 1.2 / -1.6 |
| ff_low_cold | 51.7 | 80.3 | 63.2 | 89.8 | 51.7 | 80.3 | 5.69 | 3.73 | 0.7 / -0.9 |
| sf_low_cold | 64.2 | 86.0 | 71.4 | 91.5 | 64.7 | 86.0 | 6.05 | 3.20 | 0.7 / -0.9 |
| sf_low_hot | 50.4 | 79.3 | 63.4 | 88.8 | 50.4 | 79.3 | 3.91 | 2.52 | 1.2 / -1.5 |
| fs_low_cold | 56.7 | 83.6 | 68.4 | 91.4 | 56.7 | 83.6 | 5.47 | 3.18 | 0.7 / -0.9 |
| fs_low_hot | 47.3 | 78.6 | 62.9 | 88.8 | 47.3 | 78.6 | 3.76 | 2.47 | 1.2 / -1.6 |
| ss_bcs_cold | 67.9 | 86.4 | 73.1 | 90.9 | 69.2 | 86.4 | 6.78 | 3.46 | 0.7 / -0.9 |
| ss_bcs_hot | 54.6 | 80.1 | 65.1 | 87.8 | 54.6 | 80.1 | 4.30 | 2.47 | 1.2 / -1.5 |
| ff_wcs | 40.9 | 77.2 | 59.9 | 89.2 | 40.9 | 77.2 | 3.42 | 2.40 | 1.2 / -1.6 |
| ss_high_cold | 51.2 | 83.1 | 67.5 | 92.3 | 51.2 | 83.1 | 5.09 | 3.16 | 0.7 / -0.9 |
| ss_high_hot | 44.4 | 78.9 | 62.8 | 89.5 | 44.4 | 78.9 | 3.59 | 2.33 | 1.1 / -1.5 |
| sf_high_cold | 47.4 | 80.2 | 63.4 | 90.8 | 47.4 | 80.2 | 5.26 | 3.46 | 0.7 / -0.9 |
| sf_high_hot | 40.9 | 76.0 | 58.9 | 88.2 | 40.9 | 76.0 | 3.74 | 2.58 | 1.1 / -1.5 |
| fs_high_cold | 44.8 | 79.9 | 62.6 | 90.8 | 44.8 | 79.9 | 5.19 | 3.45 | 0.7 / -0.9 |
| fs_high_hot | 40.7 | 76.1 | 59.0 | 88.3 | 40.7 | 76.1 | 3.67 | 2.55 | 1.2 / -1.5 |
| ff_high_cold | 41.1 | 76.8 | 58.1 | 89.3 | 41.1 | 76.8 | 5.40 | 3.82 | 0.7 / -0.9 |

#### Clamps

| Corner | Upper overshoot before (%) | after | Upper ring before (%) | after | Lower overshoot before (%) | after | Lower ring before (%) | after | Lower turns after | Entry upper / lower after (mV) | Level at 16 uA upper / lower after (mV) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 14.1 | 13.8 | 1.1 | 0.3 | 53.7 | 51.9 | 17.7 | 15.3 | 4 | 6.0 / 17.9 | 89.8 / 90.9 |
| slow | 0.2 | 0.4 | 0.0 | 0.0 | 64.1 | 62.6 | 23.0 | 21.2 | 4 | 14.1 / 26.1 | 85.1 / 97.4 |
| slow_hot | 0.5 | 0.0 | 0.0 | 0.0 | 32.2 | 30.2 | 9.5 | 8.2 | 3 | 2.1 / 17.3 | 103.8 / 105.0 |
| fast | 10.2 | 9.6 | 1.4 | 0.1 | 19.7 | 17.7 | 4.8 | 1.9 | 2 | 0.8 / 0.7 | 87.7 / 84.9 |
| ff_low_hot | 6.7 | 6.4 | 1.2 | 0.0 | 23.2 | 21.0 | 6.4 | 3.9 | 2 | 0.0 / 3.4 | 89.0 / 86.6 |
| ff_low_cold | 18.5 | 18.0 | 1.7 | 0.5 | 74.7 | 73.3 | 30.4 | 27.7 | 5 | 8.4 / 24.9 | 78.9 / 77.6 |
| sf_low_cold | 0.0 | 0.0 | 0.0 | 0.0 | 71.0 | 69.4 | 27.8 | 25.5 | 5 | 14.4 / 26.9 | 85.7 / 88.7 |
| sf_low_hot | 1.3 | 1.9 | 0.5 | 0.1 | 27.0 | 24.8 | 7.5 | 5.6 | 2 | 0.8 / 9.3 | 95.8 / 96.7 |
| fs_low_cold | 17.0 | 16.9 | 1.2 | 0.6 | 69.6 | 68.4 | 26.4 | 24.4 | 4 | 11.8 / 26.5 | 86.4 / 86.0 |
| fs_low_hot | 6.9 | 6.7 | 0.9 | 0.2 | 34.4 | 32.4 | 9.9 | 8.1 | 3 | 1.3 / 12.3 | 96.1 / 95.0 |
| ss_bcs_cold | 0.4 | 0.4 | 0.0 | 0.0 | 64.3 | 61.9 | 24.4 | 21.6 | 4 | 8.2 / 24.1 | 82.0 / 86.1 |
| ss_bcs_hot | 0.8 | 0.3 | 0.0 | 0.0 | 32.9 | 30.1 | 9.4 | 7.5 | 2 | 3.0 / 19.5 | 91.8 / 94.7 |
| ff_wcs | 12.4 | 12.0 | 1.1 | 0.5 | 22.5 | 20.9 | 4.9 | 2.5 | 2 | 2.3 / 2.3 | 99.3 / 95.0 |
| ss_high_cold | 26.3 | 26.2 | 2.4 | 2.1 | 79.4 | 78.2 | 33.2 | 31.0 | 5 | 13.6 / 28.0 | 90.0 / 96.3 |
| ss_high_hot | 10.7 | 10.5 | 0.5 | 0.3 | 37.8 | 35.9 | 10.2 | 8.1 | 3 | 4.2 / 11.4 | 100.6 / 103.3 |
| sf_high_cold | 24.9 | 24.6 | 2.4 | 1.8 | 74.7 | 73.4 | 30.2 | 27.5 | 5 | 11.3 / 21.8 | 84.0 / 87.8 |
| sf_high_hot | 10.1 | 9.9 | 0.8 | 0.2 | 23.2 | 21.2 | 5.3 | 2.9 | 2 | 2.7 / 4.0 | 94.2 / 95.1 |
| fs_high_cold | 28.8 | 28.3 | 3.6 | 2.6 | 82.2 | 81.2 | 35.3 | 32.9 | 6 | 11.6 / 26.2 | 83.4 / 84.6 |
| fs_high_hot | 11.3 | 10.9 | 1.1 | 0.2 | 31.4 | 29.5 | 8.0 | 5.4 | 2 | 2.2 / 5.7 | 93.8 / 93.0 |
| ff_high_cold | 26.7 | 26.0 | 3.5 | 2.1 | 59.4 | 57.9 | 20.9 | 17.7 | 4 | 9.4 / 14.3 | 77.4 / 76.5 |

#### servo_loop block bench

| Corner | pm_worst before (deg) | after | ugf_ref before (MHz) | after | gain_ref before (dB) | after | amp_ref before (dB) | after | settle before (ns) | after | servo_ref supply before (uA) | after |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 68.7 | 77.4 | 1.38 | 1.57 | 48.8 | 46.5 | 63.4 | 61.0 | 356 | 225 | 20.2 | 26.1 |
| slow | 65.2 | 69.3 | 2.48 | 2.94 | 52.5 | 51.0 | 63.4 | 61.5 | 238 | 161 | 24.7 | 20.9 |
| slow_hot | 77.6 | 82.9 | 0.78 | 0.95 | 40.0 | 42.4 | 56.1 | 58.3 | 397 | 390 | 18.8 | 22.2 |
| fast | 67.8 | 79.3 | 0.95 | 1.05 | 44.6 | 42.3 | 62.0 | 59.8 | 368 | 331 | 18.1 | 31.0 |
| ff_low_hot | 69.2 | 80.1 | 0.72 | 0.80 | 40.3 | 38.2 | 59.5 | 57.4 | 361 | 479 | 16.3 | 26.0 |
| ff_low_cold | 62.1 | 72.2 | 1.81 | 2.08 | 48.6 | 46.6 | 63.2 | 61.1 | 306 | 156 | 19.6 | 25.2 |
| sf_low_cold | 66.5 | 72.1 | 1.92 | 2.23 | 50.5 | 48.6 | 63.7 | 61.5 | 275 | 168 | 23.6 | 22.9 |
| sf_low_hot | 75.6 | 82.1 | 0.73 | 0.83 | 42.5 | 40.4 | 60.5 | 58.1 | 422 | 444 | 18.4 | 23.9 |
| fs_low_cold | 61.1 | 69.4 | 2.30 | 2.71 | 50.8 | 49.2 | 62.9 | 61.1 | 286 | 151 | 20.5 | 23.2 |
| fs_low_hot | 73.2 | 81.6 | 0.82 | 0.93 | 41.6 | 40.9 | 58.8 | 58.0 | 315 | 375 | 16.7 | 24.2 |
| ss_bcs_cold | 72.4 | 76.0 | 1.48 | 1.72 | 46.6 | 45.5 | 62.3 | 60.8 | 205 | 185 | 24.6 | 20.8 |
| ss_bcs_hot | 74.4 | 80.0 | 0.38 | 0.60 | 22.3 | 30.3 | 42.8 | 50.4 | 723 | 629 | 18.7 | 21.9 |
| ff_wcs | 63.6 | 76.7 | 1.47 | 1.67 | 50.1 | 47.7 | 62.6 | 60.4 | 422 | 238 | 18.1 | 31.1 |
| ss_high_cold | 56.3 | 64.7 | 3.87 | 4.60 | 57.4 | 55.4 | 65.7 | 63.5 | 311 | 159 | 27.4 | 26.4 |
| ss_high_hot | 73.3 | 80.7 | 1.15 | 1.30 | 49.6 | 47.0 | 63.8 | 61.0 | 284 | 298 | 20.9 | 27.0 |
| sf_high_cold | 57.7 | 66.5 | 2.85 | 3.38 | 54.8 | 52.7 | 65.7 | 63.3 | 254 | 136 | 26.2 | 28.4 |
| sf_high_hot | 71.9 | 80.4 | 0.99 | 1.11 | 47.2 | 44.5 | 63.2 | 60.4 | 273 | 319 | 20.3 | 28.8 |
| fs_high_cold | 52.5 | 64.4 | 3.38 | 4.08 | 55.5 | 53.5 | 65.3 | 63.1 | 257 | 166 | 22.8 | 28.8 |
| fs_high_hot | 69.2 | 79.7 | 1.11 | 1.24 | 47.7 | 45.2 | 63.1 | 60.6 | 420 | 284 | 18.5 | 29.2 |
| ff_high_cold | 54.4 | 67.0 | 2.54 | 2.99 | 52.8 | 50.5 | 65.1 | 62.9 | 276 | 196 | 21.8 | 31.0 |

## The reworked calibration path

The runs above were made before the comparator and the steering switches were reworked (the design notes' section on calibration: no integration capacitor, 1 um per LSB steering switches at L = 0.13 um, clamps with half the tail current and short pairs and mirrors, a PMOS half in the CMP select switch, the sink's gate cut from VNB outside calibration). We then ran the core benches, the trim search and the block benches once more at every crossing, on the circuit with both changes. All figures are schematic with the unit array as schematic.

### Core benches

Command (28 min 23 s on 6 of 8 shared cores, 167 CPU minutes):

    make crossings JOBS=6

It runs linearity, linearity_out, stability, comparator, system and trim_search at the sixteen crossings. Every run gave its figures, and every row that these benches judge is met at every crossing. The comparator_offset row gives the trip points with -10 and +10 mV on the latch input, and the pm rows the 0 and 5 pF values.

| Row | ff_low_hot | ff_low_cold | sf_low_cold | sf_low_hot | fs_low_cold | fs_low_hot | ss_bcs_cold | ss_bcs_hot | ff_wcs | ss_high_cold | ss_high_hot | sf_high_cold | sf_high_hot | fs_high_cold | fs_high_hot | ff_high_cold |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| dnl (LSB) | 0.001447 | 0.001907 | 0.00241 | 0.002496 | 0.00295 | 0.001934 | 0.007148 | 0.002773 | 0.002897 | 0.002082 | 0.002693 | 0.001506 | 0.003535 | 0.001976 | 0.002063 | 0.001279 |
| trimmed_fs (%) | 0.08608 | 0.3618 | -0.1636 | -0.06598 | 0.4628 | 0.02502 | 0.3123 | 0.1648 | 0.3194 | 0.07452 | 0.3189 | -0.003419 | 0.1682 | -0.1312 | 0.3677 | 0.5451 |
| search_cycles (cycles) | 14 | 14 | 14 | 14 | 14 | 14 | 14 | 14 | 14 | 14 | 14 | 14 | 14 | 14 | 14 | 14 |
| pm_servo_ref (deg) | 82.66 / 82.66 | 73.13 / 73.12 | 68.97 / 68.96 | 82.57 / 82.57 | 68.15 / 68.15 | 82.89 / 82.89 | 74.2 / 74.2 | 82.82 / 82.82 | 81.53 / 81.52 | 65.21 / 65.22 | 82.67 / 82.66 | 68.9 / 68.89 | 83.09 / 83.08 | 68.21 / 68.22 | 83.51 / 83.51 | 73.2 / 73.2 |
| pm_servo_out (deg) | 80.27 / 80.34 | 82.67 / 82.7 | 86.54 / 86.58 | 83.29 / 83.34 | 87.06 / 87.08 | 83.48 / 83.52 | 81.88 / 81.88 | 79.92 / 79.99 | 88.57 / 88.59 | 93.07 / 93.08 | 88.02 / 88.05 | 88.91 / 88.94 | 84.82 / 84.86 | 89.57 / 89.58 | 85.08 / 85.11 | 84.85 / 84.87 |
| supply_current (uA) | 150.9 | 147.7 | 141.1 | 145 | 142.1 | 145.7 | 136.7 | 140.5 | 161.4 | 148.5 | 151.3 | 153.7 | 155.9 | 154.5 | 156.8 | 160.5 |
| function_typical (count) | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| function (count) | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| dnl_out_extremes (LSB) | 0.001778 | 0.001942 | 0.002463 | 0.00211 | 0.002652 | 0.002457 | 0.007898 | 0.001892 | 0.006679 | 0.00151 | 0.004359 | 0.001207 | 0.002369 | 0.001328 | 0.002381 | 0.001112 |
| inl_out_extremes (LSB) | 0.03677 | 0.04207 | 0.04934 | 0.04365 | 0.06056 | 0.03846 | 0.1291 | 0.04245 | 0.1719 | 0.0384 | 0.09967 | 0.02944 | 0.06194 | 0.0348 | 0.06192 | 0.02695 |
| comparator_offset (nA) | -48.75 / 56.92 | -42.4 / 22.23 | -35.32 / 19.36 | -55.96 / 39.79 | -34.01 / 14.87 | -38.99 / 35.21 | -43.27 / 23.11 | -41.37 / 28.91 | -53.31 / 46.88 | -38 / 10.92 | -52.24 / 28.04 | -53.45 / 24.93 | -62.2 / 37.76 | -41.61 / 13.17 | -50.47 / 41.64 | -57.33 / 29.19 |
| inl_out_nominal (LSB) | 0.03677 | 0.04207 | 0.04934 | 0.04365 | 0.06056 | 0.03846 | 0.1291 | 0.04245 | 0.1719 | 0.0384 | 0.09967 | 0.02944 | 0.06194 | 0.0348 | 0.06192 | 0.02695 |
| pm_dump_follower (deg) | 74.19 / 74.19 | 73.21 / 73.21 | 75.52 / 75.52 | 76.39 / 76.39 | 76.06 / 76.06 | 76.74 / 76.74 | 74.98 / 74.98 | 75.81 / 75.81 | 76.09 / 76.09 | 76.55 / 76.55 | 77.32 / 77.32 | 74.14 / 74.14 | 75.22 / 75.22 | 74.64 / 74.64 | 75.51 / 75.51 | 71.77 / 71.77 |
| pm_vcm_buffer (deg) | 85.06 / 85.06 | 89.75 / 89.75 | 91.65 / 91.65 | 87.08 / 87.08 | 91.6 / 91.6 | 88.37 / 88.37 | 90.54 / 90.54 | 87.12 / 87.12 | 87.51 / 87.51 | 92.67 / 92.67 | 88.68 / 88.68 | 90.11 / 90.11 | 86.01 / 86.01 | 91.23 / 91.23 | 86.87 / 86.87 | 87.76 / 87.76 |

The trim search ran once at each crossing with nominal devices:

| Crossing | trimmed_fs_pct (%) | untrimmed_error_pct (%) | trim_code | decisions_against_excess | cmp_swing_mv (mV) |
|---|---|---|---|---|---|
| ff_low_hot | +0.121 | -0.645 | 33 | 0 | 55.3 |
| ff_low_cold | +0.369 | -0.425 | 33 | 0 | 64.1 |
| sf_low_cold | -0.158 | -0.164 | 32 | 0 | 67.2 |
| sf_low_hot | -0.031 | -0.835 | 33 | 0 | 64.9 |
| fs_low_cold | +0.469 | -0.324 | 33 | 0 | 82.4 |
| fs_low_hot | +0.061 | -0.726 | 33 | 0 | 62.8 |
| ss_bcs_cold | +0.319 | -0.473 | 33 | 0 | 63.6 |
| ss_bcs_hot | +0.193 | -1.363 | 34 | 0 | 60.5 |
| ff_wcs | +0.347 | +0.319 | 32 | 0 | 65.3 |
| ss_high_cold | +0.080 | +0.075 | 32 | 0 | 88.3 |
| ss_high_hot | +0.353 | -0.456 | 33 | 0 | 69.5 |
| sf_high_cold | +0.002 | -0.003 | 32 | 0 | 72.1 |
| sf_high_hot | +0.203 | -0.602 | 33 | 0 | 62.1 |
| fs_high_cold | -0.126 | -0.131 | 32 | 0 | 74.8 |
| fs_high_hot | +0.402 | -0.384 | 33 | 0 | 59.9 |
| ff_high_cold | +0.552 | -0.243 | 33 | 0 | 61.5 |

Verdict: the comparator's trip point lies between -62.2 nA (sf_high_hot, -10 mV) and +56.9 nA (ff_low_hot, +10 mV) against +/-127 nA. The lowest loop margin is servo_ref's 65.2 deg at ss_high_cold, and the VCM buffer keeps at least 85.1 deg with the lighter CMP. The supply current at code 255 reaches 161.4 uA at ff_wcs. The trim search lands within -0.16 and +0.55 % at every crossing, with every latch decision on the side of the settled excess.

### Clamps and block benches

Command (5 min 33 s on 4 cores, 21 CPU minutes), which also ran the four sign-off corners:

    make blocks JOBS=4

The clamp bench steps 16, 8 and 16 uA of excess into CMP, as described above. Overshoot and ring are for the step from 8 to 16 uA, in percent of the step.

| Corner | Upper overshoot (%) | Upper ring (%) | Lower overshoot (%) | Lower ring (%) | Lower turns | Entry upper / lower (mV) | Level at 16 uA upper / lower (mV) |
|---|---|---|---|---|---|---|---|
| tt | 1.2 | 0.0 | 1.9 | 1.4 | 2 | 8.3 / 26.9 | 88.9 / 80.0 |
| slow | 0.9 | 0.7 | 0.3 | 2.0 | 1 | 0.1 / 22.7 | 101.2 / 98.6 |
| slow_hot | 0.9 | 0.0 | 0.7 | 0.0 | 0 | 0.0 / 16.0 | 105.4 / 96.8 |
| fast | 0.9 | 0.0 | 0.3 | 0.1 | 0 | 4.8 / 14.9 | 79.5 / 62.2 |
| ff_low_hot | 0.9 | 0.0 | 0.1 | 0.0 | 0 | 0.8 / 8.4 | 84.5 / 69.9 |
| ff_low_cold | 1.5 | 0.0 | 3.1 | 1.4 | 2 | 6.2 / 26.5 | 80.5 / 73.4 |
| sf_low_cold | 1.7 | 0.0 | 1.4 | 1.6 | 2 | 0.2 / 21.5 | 90.6 / 87.7 |
| sf_low_hot | 1.0 | 0.0 | 0.3 | 0.0 | 0 | 0.1 / 8.7 | 95.7 / 85.1 |
| fs_low_cold | 0.6 | 1.2 | 2.3 | 1.3 | 2 | 9.1 / 28.6 | 89.0 / 84.0 |
| fs_low_hot | 0.8 | 0.0 | 0.0 | 0.0 | 0 | 2.8 / 20.1 | 92.6 / 81.3 |
| ss_bcs_cold | 0.8 | 0.2 | 0.4 | 0.0 | 0 | 0.1 / 3.1 | 88.7 / 87.8 |
| ss_bcs_hot | 0.9 | 0.0 | 0.6 | 0.0 | 0 | 0.1 / 4.7 | 92.8 / 87.3 |
| ff_wcs | 1.1 | 0.2 | 0.3 | 0.3 | 0 | 7.8 / 12.4 | 91.5 / 72.0 |
| ss_high_cold | 1.3 | 0.6 | 8.2 | 1.5 | 2 | 26.5 / 36.1 | 92.0 / 90.4 |
| ss_high_hot | 1.0 | 0.0 | 1.1 | 1.4 | 2 | 8.1 / 26.5 | 97.7 / 87.0 |
| sf_high_cold | 1.7 | 0.2 | 7.4 | 1.7 | 2 | 16.7 / 30.4 | 85.4 / 80.4 |
| sf_high_hot | 1.0 | 0.0 | 0.2 | 0.2 | 0 | 5.8 / 13.9 | 89.8 / 76.5 |
| fs_high_cold | 1.3 | 0.8 | 10.4 | 1.8 | 2 | 21.8 / 35.7 | 82.9 / 76.1 |
| fs_high_hot | 1.0 | 0.0 | 0.0 | 0.0 | 0 | 6.7 / 20.8 | 86.7 / 72.2 |
| ff_high_cold | 1.6 | 0.2 | 2.9 | 2.0 | 2 | 14.3 / 22.5 | 76.0 / 66.5 |

The upper clamp overshoots by at most 1.7 % and the lower one by at most 10.4 % (fs_high_cold), with at most two turning points, against 28 and 81 % before the rework. The clamped level at 16 uA reaches 105.4 mV at slow_hot, 5 mV outside the 100 mV window, where CMP still sits 0.2 V below the dump side's compliance limit. The VCM load deck keeps at least 73.2 deg over 1.5 to 8 pF, and the servo block bench at least 64.4 deg. The run's bias_check, dump_follower and unit_array figures are not repeated here.
