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
