# Bietra

Bietra is an 8-bit self-calibrating trim DAC for IHP SG13G2. It sources 0.25 uA per code into a bias line, 63.75 uA at code 255, from one 1.08 to 1.32 V supply between -40 and 85 C. Dozens of instances share one programming bus in a large mixed-signal chip. At power-up each instance trims its own full scale against the chip's 8 uA reference current IREF.

The core is a segmented current-steering array of identical rppd units (seven 32-LSB thermometer segments of two units each, one 16-LSB unit and a 4-bit R-2R ladder) below cascoded sg13_lv PMOS current cells. It rests on a linear current mirror: two triode PMOS devices whose drains are held at VDD - 0.2 V by two servo amplifiers, the second of which drives the cascode gates as a regulated cascode. Servo offset then only changes the gain, which the trim removes. A dump follower holds the dump bus at the potential of OUT, so every cascode sees one drain voltage whichever way it is steered. The technique follows "A Low-Voltage 10-Bit CMOS DAC in 0.01-mm² Die Area" (Greenley, Veith, Chang and Moon), Sections II-A and II-D.

```
 IREF ──► bias ── IB = IREF (96 + t + h)/128 ──┐        VREF = VDD - 0.2 V
                                                ▼
 VDD ─┬── M1 (1 unit, triode) ── RD ◄── servo_ref drives VG;  Rsh from RD to VREF
      └── M2 (8 units, triode) ─ S  ◄── servo_out drives VCAS
                                 │
                      unit_array (28 rppd units)
                                 │
              current_cells: cascode (VCAS) + steering pair per branch
                      │                        │
                     OUT ──sensed──┐       dump bus ──► SINK ◄── dump follower holds it at V(OUT) (normal)
                                   └─────────────────►           └─► comparator (calibration)
 logic (d_cosim): bus latch, 3-to-7 decoder, trim search ──► T, B16, L, TRIM, CAL, CRST, CSTB
```

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V, one supply for analog and logic |
| IREF | in | 8 uA reference current into the IP |
| OUT | out | 0.25 uA x code, compliance 0 V to VDD - 0.4 V |
| CLK | in | 1 MHz |
| RST_N | in | power-up reset; must stay low until VDD and IREF have both been valid for 10 us; the trim search starts when it rises |
| BUS_A[5:0], BUS_D[7:0], BUS_WE | in | shared programming bus, sampled on the rising edge of CLK |
| ID[5:0] | in | instance address, tied off at chip level |
| DONE | out | high once the trim is set, 14 clock cycles after RST_N rises |

A write with BUS_WE high and BUS_A equal to ID loads BUS_D as the code, and the registered steering lines take it on the next rising edge. A write that arrives during the search is kept and reaches the lines on the edge after DONE rises. RST_N low at any time clears the code and restarts the search, and writes on the first two rising edges after its release are lost to the reset synchroniser.

## Results

The figures below come from one clean-clone CI run of e526776 (`.ci/run` with an empty HOME, 2026-12-24), which passed: the bietra configuration ended in SIGNOFF OPEN with only the rows of `signoff/pending` failing (cmp_window_low, cmp_window_high, cmp_saturation_margin and flow_chip_density), and unit_array, current_cells and mirror ended in SIGNOFF PASS. The core's rows simulate bias, servos, dump follower and comparator from their schematics with junction areas and estimated wire loads, and the unit array, current cells and mirror from their extracted layouts (capacitance only), which signoff reports as met on the schematic. The model rows run the real-number model with the parameters that its bench fits at that corner, and the flow rows the logic after the OpenROAD flow. Nominal devices unless the row says samples (40 fixed-seed mismatch samples a corner). The datasheet gives the conditions, the area and the plots.

Rows of the specification:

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

The project's own rows:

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

The logic and flow rows are judged once, because the flow runs its own slow and fast timing corners of sg13g2_stdcell. The three comparator-window rows are pending after three recorded attempts (design notes, Comparator window).

The flow's count leaves out 15 items of the kit's global density and fill-coverage rules (Metal1 to Metal5, TopMetal1 and TopMetal2, active and gate-poly fill), which a block of 16,000 um2 cannot meet alone and the chip's fill meets over the whole die. The flow bench prints their number on a note line. We tried the flow's own fill, which left 13. All other rules are counted.

### Trim over mismatch

The trim-search bench runs each of the six trials as the logic runs it (CRST, integration, CSTB, the transistor latch and CMPO) in transient for every sample, then reads full scale at code 255. Over the 40 samples of the CI run above the untrimmed error at t = 32 has a mean and sigma of +0.71 % and 1.99 % at slow and +1.06 % and 3.31 % at fast, on the drawn array, cells and mirror. The trim reaches errors from -19.4 % to +33.2 %, more than 10 sigma either way at slow and 6 sigma at fast. After the search every sample lies within -0.62 % and +0.73 %, with a sigma of 0.38 % at slow and 0.26 % at fast.

### The ends of the OUT range

With OUT held at VDD - 0.4 V the OUT-side cascodes have 3.4 UT of VDS at the worst crossing, which gave 1.42 LSB of nominal INL before the dump follower and gives 0.17 LSB now. The worst corner is slow with OUT at 0 V (0.21 LSB), where the dump side rests one VSG above OUT. One run outside CI of the 40 mismatch samples there (`signoff sim benches/crossings.toml linearity_out --corner slow --samples 40`, 22 min on 4 cores) gave a worst sample of 0.41 LSB (sample 39) against 1.5 LSB. The core and block benches were run at every crossing of the specification's ranges, and every row that they judge holds at each of them (crossings record).

### Layout

The unit array and ladder are drawn in Magic Tcl (`layout/unit_array.tcl`) with the kit's rppd generator: one row of 28 units with a dummy unit at each end and rows of short dummies above and below, inside a substrate ring, every dummy tied to VSS. The two units of each thermometer segment sit symmetrically about the centre, with B16 and the ladder in the middle. The cell is 46.98 um by 75.52 um (3,548 um2 against the 6,000 um2 budget) and carries 381 fF of extracted wiring. `signoff run signoff/unit_array.toml` finds no DRC error, matches LVS and holds the worst branch-weight error of 40 samples at tt, slow and fast to 0.18 LSB against the project's 0.3 LSB.

![Unit array layout](doc/unit_array_layout.png)

The current cells are drawn in `layout/current_cells.tcl`. The 256 cascode fingers (6 um by 1 um) form a common-centroid array of 32 by 8 with a dummy row or column on every side and an N+ tap ring, and each branch's fingers lie symmetric about the centre in the unit array's order of segments. The steering row above holds one cell per branch with its pair and three inverters, and the four select switches stand to its right. The cell is 92.48 um by 123.05 um (11,380 um2) and carries 1,560 fF of extracted wiring. `signoff run signoff/current_cells.toml` finds no DRC error, matches LVS (118 devices, 33 ports) and holds the DNL that the cascodes alone add at the worst thermometer carry to 0.258 LSB against the project's 0.3 LSB (cascode_carry, 40 samples at tt, slow and fast, fast sample 20). Its planted fault, one finger wired to the neighbouring segment's drain, is caught by LVS.

![Current cells layout](doc/current_cells_layout.png)

The linear mirror is drawn in `layout/mirror.tcl`: one row D M2 M2 M2 M2 M1 M2 M2 M2 M2 D of 6 um by 4 um units in one N-well tied to VDD, with RD and S taken out symmetrically. It is 59.8 um by 10.6 um (634 um2) with 54 fF of wiring. `signoff run signoff/mirror.toml` finds no DRC error, matches LVS and holds M2 to eight times M1 within -0.54 % and +0.50 % at 0.2 V of VDS over 40 samples at tt, slow and fast (ratio_error, 1 %).

![Mirror layout](doc/mirror_layout.png)

The figures of the cell configurations above come from the clean-clone CI run of 2026-12-24 named under Run times. In the core's rows each branch of the extracted cells and mirror is one instance with m set to its finger count (`layout/merge_fingers.py`), which keeps the extracted capacitance and the kit's mismatch and takes 40 % off the sweep (design notes, Current cells layout).

### Run times

We keep the 256-code sweep as a recorded benchmark, not a timed test. With the drawn cells and mirror merged to one instance per branch, one sweep of the nominal core took 22, 25, 23 and 24 s of one core at tt, slow, slow_hot and fast (`signoff sim signoff/bietra.toml linearity --corner NAME --samples 0`, four at once on 8 cores, 2026-12-24); unmerged, the sweep at slow took 52 s.

The clean-clone CI run of e526776 took 31 min 23 s on 8 cores (217 CPU minutes), over the 30 minutes that we aim for. A second clean-clone run, of 86f5043 (the same circuits and benches, `CI=true` and an empty HOME, quiet machine), passed again with the same figures in 33 min 19 s (234 CPU minutes): spec 27.4 min, faults 4.6 min. The spec check of `signoff run` took 25.6 min of wall time, the faults 4.4 min, and the three block configurations 1.1 min. From the times of each run folder's files, the 164 linearity sweeps took 91 min of one core (44 s the slowest), the 84 trim-search runs through the latch 57 min, the system bench 21 min, the stability bench 9 min, the comparator bench 9 min, trim_restart 6 min, linearity_out 4.5 min, the model bench 2.8 min, clamps 1.9 min and the flow 1 min. The spec check keeps all 8 cores busy, and the nulling-resistor fault reruns the stability bench one corner after another (4.3 min with 6 cores idle), so the faults set the tail.

Outside CI, `make model_records` took 9 min on 7 cores for the 80 block-run samples of the model bench and 34 s for the 2,000 model samples.

## Building and testing

The project needs `signoff` (the sign-off command installed on the build machine), xschem, Magic, ngspice 45 with d_cosim and the Icarus shim, Icarus Verilog, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, Yosys, KLayout, GNU make, Python 3 with pytest and KLayout's Python module (`$PYTHON_EXE` or `python3`). The PDK is IHP SG13G2 under `$PDK_ROOT`; the Makefile sets PDK itself, because the machine's environment may name another kit.

| Command | What it does |
|---|---|
| `make` | netlists the xschem cells into `build/netlist`, draws the unit array into `build/layout`, compiles the logic for d_cosim and writes the testbenches' vector and line files |
| `make sim` | runs the system testbench at typical and prints its figures |
| `make test` | runs the tests of the DNL/INL extractor, the clamp step reader, the model's fits and the flow bench's report reader |
| `make check` | the test command: `make test`, then `signoff run` on every configuration in `signoff/`, then prints `signoff/pending` |
| `make logic_bench` | runs the self-checking logic testbench (RTL with the model) and prints its failures |
| `make flow` | runs the OpenROAD flow on the logic and prints its violations and worst slack |
| `make blocks`, `make crossings` | the block benches at every corner and crossing, and the core benches at the crossings, outside CI (recorded in the crossings record) |
| `make block_supply` | each block of the core on its own supply at code 255 at tt, outside CI (recorded in the datasheet's supply section) |
| `make model_records` | the model bench over 40 samples at slow and fast, then 1,000 model samples at each, outside CI (recorded in the model mismatch record) |
| `make plots` | reruns the model and stability benches and redraws the datasheet's plots |
| `make layout_plot` | redraws `doc/unit_array_layout.png` from the GDS |

`.ci/run` installs what it uses and calls `make check`. Only a last line of `SIGNOFF PASS` from `signoff` is a sign-off; `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, with its reason.

## Layout of the repository

| Path | Contents |
|---|---|
| `xschem/` | leaf cells: bias, mirror, servo, unit_array, current_cells, dump_follower, comparator |
| `layout/` | Magic Tcl of the unit array, and the script that adds the EXTBlock layer |
| `spice/` | `bietra_core.spice` (the analog core) and `bietra.spice` (core with the logic in d_cosim) |
| `rtl/` | SystemVerilog: bus latch, thermometer decoder, trim search, top |
| `model/` | real-number SystemVerilog model of the core |
| `benches/` | ngspice testbenches, the trim-search and model command benches with their block decks, the model's Icarus benches, the generators of the staircase and the system testbench's vectors, and the configuration of the crossings |
| `flow/` | OpenROAD flow configuration, constraints, hooks and the flow's command bench |
| `tools/` | `linearity.py` (DNL, INL and full-scale extractor, tested in `tests/`), the model record, the tables and the plots |
| `tests/` | tests of the extractor, the model's fits and the flow's reports; `tests/logic/` holds the logic testbench; `tests/faults/` the planted faults, applied by signoff to a copy |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet, design review, design notes, crossings record, model record, plots |

Every part of the specification is built. `signoff/pending` holds the project's rows on the comparator window, the reference sink's saturation margin and the clamps' leakage, which the circuit does not yet meet (design notes, comparator window).
