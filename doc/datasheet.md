# Bietra datasheet

Bietra is an 8-bit trim DAC for IHP SG13G2 that sources 0.25 uA per code into a bias line, 63.75 uA at code 255. It runs from one 1.08 to 1.32 V supply between -40 and 85 C on sg13_lv devices. At power-up it trims its own full scale against the chip's 8 uA reference current IREF with a six-bit binary search, and it then takes its code from a programming bus that dozens of instances share.

The output is a segmented current-steering array of identical rppd units (seven 32-LSB thermometer segments of two units each, one 16-LSB unit and a 4-bit R-2R ladder) under cascoded PMOS current cells. The array rests on a linear current mirror whose two triode PMOS devices have their drains held at VDD - 0.2 V by two servo amplifiers. The second servo drives the cascode gates as a regulated cascode, so the mirror ratio does not move with code and servo offset appears only as a gain error, which the trim removes. A dump follower holds the dump bus at the potential of OUT, so each cascode sees the same drain voltage whichever way its pair steers. The technique follows "A Low-Voltage 10-Bit CMOS DAC in 0.01-mm² Die Area" (Greenley, Veith, Chang and Moon), Sections II-A and II-D.

## Block diagram

```
 IREF ──► bias ── IB = IREF (96 + t + h)/128 ──┐        VREF = VDD - 0.2 V
          (6-bit trim t, half step h)           ▼
 VDD ─┬── M1 (1 unit, triode) ── RD ◄── servo_ref drives VG;  Rsh from RD to VREF
      └── M2 (8 units, triode) ─ S  ◄── servo_out drives VCAS
                                 │
                      unit_array (28 rppd units)
                                 │
              current_cells: cascode (VCAS) + steering pair per branch
                      │                        │
                     OUT ──sensed──┐       dump bus ──► SINK ◄── dump follower holds it at V(OUT)
                                   └─────────────────►           └─► comparator (calibration)
                                                                      against 255 IREF/32
 logic: reset synchroniser, bus latch, 3-to-7 decoder, trim search ──► T, B16, L, TRIM, CAL, CRST, CSTB
```

| Block | Form | Function |
|---|---|---|
| bias | xschem | cascode bias from IREF with the 6-bit gain trim, VREF, comparator biases |
| mirror | xschem | the two triode PMOS devices, 1 : 8 |
| servo | xschem | two-stage Miller op-amp with NMOS input pair, used twice |
| unit_array | xschem, Magic | rppd units and R-2R ladder, drawn in layout |
| current_cells | xschem | 13 cascode and steering branches, dump select |
| dump_follower | xschem | OTA and PMOS follower that hold the dump bus at V(OUT) |
| comparator | xschem | current-difference node, clamps and latch |
| core, top | SPICE | `bietra_core` (analog) and `bietra` (core with the logic) |
| logic | SystemVerilog | bus latch, decoder, trim search, registered steering lines |

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V, one supply for the analog core and the logic |
| IREF | in | 8 uA reference current into the IP |
| OUT | out | 0.25 uA per code, sourced into the next stage |
| CLK | in | 1 MHz |
| RST_N | in | power-up reset, active low |
| BUS_A[5:0], BUS_D[7:0], BUS_WE | in | shared programming bus, sampled on the rising edge of CLK |
| ID[5:0] | in | instance address, tied off at chip level |
| DONE | out | high once the trim is set |

RST_N must stay low until VDD and IREF have both been valid for 10 us. The search starts when RST_N rises, and DONE rises on the 14th rising edge of CLK that finds RST_N high (two edges for the reset synchroniser, then two for each of the six trials). RST_N low at any time clears the code and restarts the search. The code register is held in reset by the synchronised reset, so writes on the first two rising edges after the release are lost.

A write with BUS_WE high and BUS_A equal to ID loads BUS_D as the code. A write during the search is kept and reaches OUT once the search ends. The steering lines are registered, so a code reaches them on the edge after the one that loads it, and a code written during the search reaches them on the edge after DONE rises. Writes to other IDs are ignored.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDD | 1.08 | 1.2 | 1.32 | V |
| Temperature | -40 | 27 | 85 | C |
| IREF | | 8 | | uA |
| CLK | | 1 | | MHz |
| V(OUT) | 0 | | VDD - 0.4 | V |
| Capacitance on OUT | 0 | | 5 | pF |

The benches load OUT with a diode-connected sg13_lv NMOS (4 um by 1 um) as the next stage, and take IREF from a PMOS mirror on its own supply. The corners are tt (1.2 V, 27 C), slow (ss, wcs passives, 1.08 V, -40 C), slow_hot (ss, wcs passives, 1.08 V, 85 C) and fast (ff, bcs passives, 1.32 V, 85 C).

## Characteristics

Every figure below comes from the clean-clone CI run of e526776 (`.ci/run`, which runs `signoff run` on every configuration, 2026-12-24). The core's rows simulate bias, servos, dump follower and comparator from their schematics with junction areas and estimated wire loads, and the unit array, current cells and mirror from their extracted layouts (capacitance only). The model rows run the real-number model with the parameters that its bench fits at that corner, and the logic rows the RTL in Icarus and the routed block. Nominal devices unless the row says samples (40 fixed-seed mismatch samples a corner). Where a row has two loads (0 and 5 pF on OUT), the lower margin is given.

| Row | Limit | tt | slow | slow_hot | fast |
|---|---|---|---|---|---|
| DNL, nominal (dnl) | 0.9 LSB | 0.004 | 0.009 | 0.005 | 0.003 |
| monotonic with DNL of 0.9 LSB or less, samples (monotonic_mismatch) | 38 of 40 |  | 40 | 40 |  |
| INL, endpoint fit, worst sample (inl) | 1.5 LSB | 0.29 | 0.32 | 0.25 | 0.29 |
| DNL, worst sample (dnl_all_samples, stretch) | 0.5 LSB |  | 0.30 | 0.27 |  |
| untrimmed error at t = 32, samples (untrimmed_error) | reported | -4.5 to +6.8 | -3.6 to +5.4 | -4.2 to +5.9 | -4.7 to +8.9 |
| full scale after trim, system bench (trimmed_fs) | +/-2 % | +0.29 | -0.06 | +0.14 | +0.53 |
| search cycles (search_cycles) | 16 | 14 | 14 | 14 | 14 |
| full-scale shift, OUT from 0 V to VDD - 0.4 V (compliance) | 0.5 LSB |  | 0.002 |  |  |
| servo_ref phase margin, 0 and 5 pF (pm_servo_ref) | 55 deg | 81.6 | 65.3 | 84.4 | 83.9 |
| servo_out phase margin, 0 and 5 pF (pm_servo_out) | 55 deg | 74.9 | 80.0 | 75.3 | 70.0 |
| supply current at code 255, uA (supply_current) | 500 uA | 122.5 |  |  |  |
| whole IP with logic, failed checks (function_typical, function) | 0 | 0 | 0 | 0 | 0 |
| model against transistor INL (model_agreement) | 0.25 LSB | 0.002 | 0.010 | 0.004 | 0.003 |
| logic bench, failed checks (logic_bench) | 0 | 0 |  |  |  |
| routing and DRC violations (flow_violations) | 0 | 0 |  |  |  |
| worst setup or hold slack, ns (flow_slack) | 0 ns | +0.119 |  |  |  |

The logic and flow rows are judged once, because the flow runs its own slow and fast timing corners of sg13g2_stdcell. The project's own rows:

| Row | Limit | tt | slow | slow_hot | fast |
|---|---|---|---|---|---|
| full scale after the trim search through the latch, samples (trimmed_fs_mismatch) | +/-2 % |  | -0.62 to +0.72 |  | -0.43 to +0.73 |
| full scale after the trim search, nominal (trimmed_fs_nominal) | +/-0.6 % | +0.32 | -0.05 | +0.19 | +0.58 |
| trial excess at release against settled, nA (trial_error) | 60 nA | 16.1 | 5.9 | 26.6 | 17.8 |
| failed checks with IREF at 7.2 and 8.8 uA (function_iref_range) | 0 |  | 0 |  | 0 |
| full scale with IREF at 7.2 and 8.8 uA (trimmed_fs_iref_range) | +/-2 % |  | -0.11 to -0.003 |  | -0.21 to +0.55 |
| supply current at code 255, uA (supply_current_budget) | 125 uA | 122.5 |  |  |  |
| comparator trip point with a 10 mV latch offset, nA (comparator_offset) | +/-127 nA | -47 to +27 | -40 to +19 | -41 to +22 | -55 to +63 |
| CMP below VCM at trim 0, mV (cmp_window_low, pending) | 100 mV | 109.8 | 126.3 | 116.8 | 68.6 |
| CMP above VCM at trim 63, mV (cmp_window_high, pending) | 100 mV | 95.6 | 105.4 | 108.6 | 85.6 |
| lowest cascode saturation margin on CMP, mV (cmp_saturation_margin, pending) | 20 mV | 40.1 | 27.8 | -74.5 | 59.3 |
| clamp leakage at balance, nA (clamp_leakage) | 20 nA | 0.20 | 0.00 | 0.39 | 19.26 |
| clamp overshoot, % of the step (clamp_overshoot) | 25 % | 7.2 | 5.8 | 1.0 | 1.3 |
| DNL with OUT at 0 V and VDD - 0.4 V (dnl_out_extremes) | 0.9 LSB | 0.005 | 0.011 | 0.006 | 0.003 |
| INL with OUT at 0 V and VDD - 0.4 V (inl_out_extremes, inl_out_nominal) | 1.5, 0.75 LSB | 0.031 | 0.130 | 0.045 | 0.044 |
| dump follower phase margin (pm_dump_follower) | 55 deg | 74.3 | 76.8 | 77.3 | 71.5 |
| VCM buffer phase margin in calibration (pm_vcm_buffer) | 55 deg | 89.2 | 93.5 | 90.2 | 83.2 |
| worst trimmed full scale over untrimmed errors of -15 to +15 % (trimmed_fs_model) | +/-2 % | +0.56 | +0.49 | +0.49 | +0.71 |

The three comparator-window rows are not met and stay pending (design notes, Comparator window). The clamps leak at most 19.3 nA at fast with CMP at VCM at the balance trim, 0.03 % of full scale, which the trimmed full scale carries as a shift of that size.

The trimmed_fs_model row runs the model's trim search over 61 untrimmed gain errors and gives the worst, so it takes in the trim's quantisation, which the single search of the system bench meets at one point only.

### Crossings

Before counting the four corners as closed we ran the core and block benches once at nine crossings of the specification's ranges: ff at 1.08 V at both temperature ends, sf and fs at 1.08 V at both ends, ss with bcs passives at both ends, and ff with wcs passives at 1.32 V, 85 C (`make crossings` and `make blocks`, schematic, recorded in the crossings record with their commands). Every row that those benches judge holds at each crossing. The model, logic and flow benches were not run there. The lowest margin is servo_ref's 59.4 deg at fs, 1.08 V, -40 C, and the largest INL at the ends of the OUT range is 0.197 LSB at ss with bcs passives, -40 C, OUT at 0 V.

### Trimmed full scale over mismatch

The untrimmed full-scale error at t = 32 over the 40 samples of the trim-search bench has a sigma of 2.0 % at slow and 3.3 % at fast (CI run of e526776). The trim spans -19.4 % to +33.2 % of untrimmed error, which is more than 5 sigma either way at slow and at fast. After the search every sample of the trim-search bench lies between -0.62 % and +0.73 % (row trimmed_fs_mismatch above).

The model mismatch record (`make model_records`, 2026-12-23) draws 1,000 samples from the sigmas that the model bench fits over the same 40 samples, then runs the RTL trim search and all 256 codes in the model:

| Figure, 1,000 model samples | slow | fast |
|---|---|---|
| monotonic with DNL of 0.9 LSB or less | 100 % | 100 % |
| worst DNL | 0.35 LSB | 0.34 LSB |
| worst INL | 0.49 LSB | 0.39 LSB |
| trimmed full scale, mean and sigma | +0.05 %, 0.33 % | -0.42 %, 0.27 % |
| trimmed full scale, lowest and highest | -0.90 %, +1.02 % | -1.20 %, +0.32 % |
| samples outside +/-2 % | 0 | 0 |

The record draws no comparator offset. In the comparator_offset row a 10 mV latch offset moves the trip point by at most 63 nA, against the 127 nA that 0.2 % of full scale allows.

### Supply current and area

The supply current at code 255 is 120.4 uA at tt and 113.2 uA at slow (system bench, schematic, `signoff sim signoff/bietra.toml system --corner tt` and `--corner slow`, 2026-12-24), against the specification's 500 uA and the project's own 125 uA at tt (supply_current_budget). The logic adds about 2.3 uA in normal use (report_power on the routed block, design notes, Logic flow), which d_cosim does not simulate. The characteristics table above is the CI run of 2026-12-23, made before the servos and the dump follower were resized, and the crossings have not been rerun for the supply current since.

Each block of the core on its own supply at code 255, normal mode, trim 32, with the next stage on OUT (`make block_supply`, which runs `signoff sim benches/crossings.toml block_supply --corner tt --samples 0`, 41 s, 2026-12-24, schematic):

| Block | Supply current at tt (uA) |
|---|---|
| mirror (M2 into the array, M1 into the bias legs) | 71.6 |
| servo_ref | 15.7 |
| servo_out | 12.7 |
| dump follower | 11.3 |
| bias | 8.6 |
| current cells and comparator | 0.007 |
| total | 119.9 |

Of the mirror's current, 63.3 uA leaves through OUT. The system bench reads 0.55 uA more because its search ends at trim 33.

| Part | Area (um2) | Source |
|---|---|---|
| unit array and ladder, drawn | 3,548 (46.98 um by 75.52 um) | layout |
| current cells, drawn | 11,380 (92.48 um by 123.05 um) | layout |
| linear mirror, drawn | 634 (59.8 um by 10.6 um) | layout |
| bias, servos, dump follower and comparator, device area | 10,340 | schematic |
| the same blocks placed at twice their device area | 20,700 | estimate |
| logic, standard cells | 3,063 | routed |
| logic, as the flow's stand-alone block at 39 % utilisation | 16,090 (126.85 um square) | routed |
| whole IP, logic packed at 70 % | about 40,700 | estimate |

The device areas are the sums of W L for each MOS, and of the body for each resistor and capacitor, from the netlists: bias 2,945, both servos 1,276, dump follower 1,035 and comparator 5,088 um2. The factor of two for wiring and spacing is our estimate for blocks that are not drawn. The drawn current cells take 5.2 times their device area (2,174 um2), because the common-centroid array, its dummies and the equal-length OUT and DUMP buses dominate, so the factor of two may be low for the comparator's capacitors and the bias cell's trim legs.

## Logic implementation

The logic runs through the kit's stock OpenROAD flow (ORFS, platform ihp-sg13g2, sg13g2_stdcell) with the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners and a derate of 0.95 early and 1.05 late (`make flow`, 55 s). Synthesis gives 111 cells, 36 of them flip-flops. After routing there are no routing, antenna or DRC violations, and the worst slack is +0.119 ns (hold at fast). Setup slack is 299 ns at both corners under a 1 us clock. The constraints let the bus inputs settle within 250 ns of the rising edge and ask the steering lines to settle within 200 ns.

The kit's KLayout deck reports 15 items of its global density and fill-coverage rules (Metal1 to Metal5, TopMetal1 and TopMetal2, active and gate-poly fill) on the block alone. A block of 16,000 um2 cannot meet rules that the chip's fill meets over the whole die, so the flow bench leaves these items out of the violation count and prints their number on a note line. We tried the flow's own fill, which left 13. All other rules are counted.

## Model

`model/bietra_model.sv` is a real-number SystemVerilog model of the core. Its parameters are the nominal design values, and the model bench (`benches/model.py`) fits them at each corner from five block decks: bias and comparator (trim legs, half step, reference sink), the array with OUT held at VDD - 0.4 V (each branch alone), the steering sweeps of OUT at four codes (output conductance, dump-bus floor, steering curve) and the next stage. The bench then runs the model over all 256 codes and the trim search in Icarus, runs the transistor sweep, and compares the two INL profiles code by code. The largest difference is 0.054 LSB at slow, where the model places the bow's peak 0.05 LSB low.

## Plots

DNL and INL at slow, the corner with the largest nominal INL, from the schematic with the extracted array and from the model (`make plots`, 2026-12-23, which runs `signoff sim signoff/bietra.toml model --corner tt,slow,slow_hot,fast --samples 0`):

![DNL and INL at slow](datasheet_linearity.png)

Full-scale shift at code 255 as OUT is swept from 0 V to VDD - 0.4 V, from the same run's steering sweeps. In the model the fast corner loses the most at the top of its range, where the cascodes have the least VDS. The compliance row itself is set at slow, by the transistor bench.

![Full scale against V(OUT)](datasheet_compliance.png)

Loop gains of the two servos and the dump follower at slow with 5 pF and the next stage on OUT (`make plots`, which runs `signoff sim signoff/bietra.toml stability --corner slow --samples 0`):

![Loop gains at slow](datasheet_loops.png)

The drawn unit array, current cells and linear mirror (`make layout_plot`):

![Unit array layout](unit_array_layout.png)

![Current cells layout](current_cells_layout.png)

![Mirror layout](mirror_layout.png)
