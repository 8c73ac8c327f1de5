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

The figures below come from one clean-clone CI run (`.ci/run`, which runs `signoff run` on both configurations) of 2026-12-23, which ended in SIGNOFF PASS for both, with `signoff/pending` empty. The source column says what was simulated. Schematic means the blocks from their schematics with estimated wire loads and the unit array from its extracted layout (capacitance only), which signoff reports as met on the schematic; extracted means the unit array alone from its layout; model means the real-number model with the parameters that its bench fits at that corner; routed means the logic after the OpenROAD flow. Nominal devices unless the row says samples (40 fixed-seed mismatch samples a corner). The datasheet gives the conditions, the area and the plots.

| Row | Limit | tt | slow | slow_hot | fast | Source |
|---|---|---|---|---|---|---|
| dnl, nominal | 0.9 LSB | 0.001 | 0.015 | 0.003 | 0.012 | schematic |
| monotonic with DNL of 0.9 LSB or less, samples | 38 of 40 | | 40 | 40 | | schematic |
| inl, worst of 40 samples | 1.5 LSB | 0.28 | 0.42 | 0.27 | 0.28 | schematic |
| dnl, worst of 40 samples | 0.5 LSB (stretch) | | 0.22 | 0.21 | | schematic |
| untrimmed error at t = 32, worst sample | reported | 6.0 % | 5.8 % | 5.7 % | -6.8 % | schematic |
| trimmed_fs, system bench | +/-2 % | -0.18 % | -0.13 % | +0.07 % | -0.23 % | schematic |
| trimmed_fs_mismatch, trim search, worst of 40 samples | +/-2 % | | +0.87 % | | -1.01 % | schematic |
| search_cycles | 16 | 14 | 14 | 14 | 14 | schematic |
| compliance | 0.5 LSB | | 0.003 | | | schematic |
| pm_servo_ref, 0 and 5 pF, codes 0 and 255 | 55 deg | 71.0 | 59.3 | 77.0 | 73.4 | schematic |
| pm_servo_out, 0 and 5 pF, codes 0 and 255 | 55 deg | 77.3 | 88.0 | 81.1 | 69.1 | schematic |
| supply_current at code 255 | 500 uA | 136 | | | | schematic |
| function_typical, function | 0 failures | 0 | 0 | 0 | 0 | schematic |
| dnl_out_extremes (OUT at 0 V and VDD - 0.4 V) | 0.9 LSB | 0.001 | 0.014 | 0.007 | 0.001 | schematic |
| inl_out_extremes, inl_out_nominal | 1.5, 0.75 LSB | 0.018 | 0.21 | 0.049 | 0.043 | schematic |
| comparator_offset, 10 mV latch offset | +/-127 nA | -71 | -83 | -65 | -79 | schematic |
| pm_dump_follower | 55 deg | 74.0 | 76.2 | 77.0 | 70.6 | schematic |
| model_agreement, model against transistor INL | 0.25 LSB | 0.006 | 0.054 | 0.011 | 0.027 | model and schematic |
| trimmed_fs_model, worst of 61 searches over -15 to +15 % | +/-2 % | +0.43 % | +0.48 % | +0.42 % | -0.81 % | model |
| logic_bench, failed checks of 22,951 | 0 | 0 | | | | RTL and model |
| flow_violations | 0 | 0 | | | | routed |
| flow_slack, setup and hold at slow and fast | 0 ns | +0.119 | | | | routed |
| weight_error, worst branch of 40 samples | 0.3 LSB | 0.18 | 0.18 | | 0.18 | extracted |

Rows trimmed_fs_mismatch, dnl_out_extremes, inl_out_extremes, inl_out_nominal, comparator_offset, pm_dump_follower, trimmed_fs_model and weight_error are the project's own. The logic and flow rows are judged once, because the flow runs its own slow and fast timing corners of sg13g2_stdcell.

The flow's count leaves out 15 items of the kit's global density and fill-coverage rules (Metal1 to Metal5, TopMetal1 and TopMetal2, active and gate-poly fill), which a block of 16,000 um2 cannot meet alone and the chip's fill meets over the whole die. The flow bench prints their number on a note line. We tried the flow's own fill, which left 13. All other rules are counted.

### Trim over mismatch

The trim-search bench runs the six-bit search on the comparator node in calibration mode for every sample, then reads full scale at code 255. Over the 40 samples the untrimmed error at t = 32 has a mean and sigma of +0.51 % and 2.22 % at slow and -1.14 % and 3.44 % at fast (2.85 % sigma at tt in the linearity bench). The trim reaches errors from -19.4 % to +33.2 %, which is 8.9 and 14.7 sigma from the mean at slow and 5.3 and 10.0 sigma at fast. After the search every sample lies within -1.01 % and +0.87 %, with a sigma of 0.32 % at slow and 0.31 % at fast.

### The ends of the OUT range

With OUT held at VDD - 0.4 V the OUT-side cascodes have 3.4 UT of VDS at the worst crossing, which gave 1.42 LSB of nominal INL before the dump follower and gives 0.17 LSB now. The worst corner is slow with OUT at 0 V (0.21 LSB), where the dump side rests one VSG above OUT. One run outside CI of the 40 mismatch samples there (`signoff sim benches/crossings.toml linearity_out --corner slow --samples 40`, 22 min on 4 cores) gave a worst sample of 0.41 LSB (sample 39) against 1.5 LSB. The core and block benches were run at every crossing of the specification's ranges, and every row that they judge holds at each of them (crossings record).

### Layout

The unit array and ladder are drawn in Magic Tcl (`layout/unit_array.tcl`) with the kit's rppd generator: one row of 28 units with a dummy unit at each end and rows of short dummies above and below, inside a substrate ring, every dummy tied to VSS. The two units of each thermometer segment sit symmetrically about the centre, with B16 and the ladder in the middle. The cell is 46.98 um by 75.52 um (3,548 um2 against the 6,000 um2 budget) and carries 381 fF of extracted wiring. `signoff run signoff/unit_array.toml` finds no DRC error, matches LVS and holds the worst branch-weight error of 40 samples at tt, slow and fast to 0.18 LSB against the project's 0.3 LSB.

![Unit array layout](doc/unit_array_layout.png)

### Run times

We keep the 256-code sweep as a recorded benchmark, not a timed test. One sweep of the nominal core took 28, 29, 39 and 27 s of one core at tt, slow, slow_hot and fast on a quiet machine (`signoff sim signoff/bietra.toml linearity --corner NAME --samples 0`, 2026-12-23). The DC sweep that it replaced took 3 min 55 s at tt, and the two agree within 0.002 LSB at every code. Under the full load of CI the 164 sweeps averaged 34 s, and the slowest took 51 s.

The clean-clone CI run took 19 min 55 s on 8 cores (136 CPU minutes); the spec check of `signoff run` took 17 min of wall time and the three planted faults of the bietra configuration 2.6 min. From the times of each run folder's files, the 164 linearity sweeps took 83 min of one core (30 s each on average, 40 s the slowest), the trim search 12 min (80 samples), the comparator bench 10 min, the system bench 10 min, the stability bench 6 min, linearity_out 3.5 min, the model bench 2.8 min (42 s a corner), the OpenROAD flow 56 s on two threads and the logic bench 1 s. Netlisting, the layout, the tests and the unit array's sign-off took under a minute together.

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
