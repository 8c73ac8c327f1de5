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

A write with BUS_WE high and BUS_A equal to ID loads BUS_D as the code. A write that arrives during the search is kept and reaches OUT when DONE rises. RST_N low at any time restarts the search.

## Results

The figures below come from one clean-clone CI run (`.ci/run`, which runs `signoff run` on both configurations) of 2026-12-23. The unit array is simulated from its extracted layout (capacitance only) and every other block from its schematic with estimated wire loads, so signoff reports each row as met on the schematic. Nominal devices unless the row says samples (40 fixed-seed mismatch samples a corner).

| Row | Limit | tt | slow | slow_hot | fast |
|---|---|---|---|---|---|
| dnl, nominal | 0.9 LSB | 0.001 | 0.015 | 0.003 | 0.012 |
| monotonic with DNL of 0.9 LSB or less, samples | 38 of 40 | | 40 | 40 | |
| inl, worst of 40 samples | 1.5 LSB | 0.28 | 0.42 | 0.27 | 0.28 |
| dnl, worst of 40 samples | 0.5 LSB (stretch) | | 0.22 | 0.21 | |
| untrimmed error at t = 32, worst sample | reported | 6.0 % | 5.8 % | 5.7 % | -6.8 % |
| trimmed_fs, system bench | +/-2 % | -0.18 % | -0.13 % | +0.07 % | -0.23 % |
| trimmed_fs_mismatch, trim search, worst of 40 samples | +/-2 % | | +0.87 % | | -1.01 % |
| search_cycles | 16 | 14 | 14 | 14 | 14 |
| compliance | 0.5 LSB | | 0.003 | | |
| pm_servo_ref, 0 and 5 pF, codes 0 and 255 | 55 deg | 71.0 | 59.3 | 77.0 | 73.4 |
| pm_servo_out, 0 and 5 pF, codes 0 and 255 | 55 deg | 77.3 | 88.0 | 81.0 | 69.1 |
| supply_current at code 255 | 500 uA | 136 | | | |
| function_typical, function | 0 failures | 0 | 0 | 0 | 0 |
| dnl_out_extremes (OUT at 0 V and VDD - 0.4 V) | 0.9 LSB | 0.001 | 0.014 | 0.007 | 0.001 |
| inl_out_extremes, inl_out_nominal | 1.5, 0.75 LSB | 0.018 | 0.21 | 0.049 | 0.043 |
| comparator_offset, 10 mV latch offset | +/-127 nA | -71 | -83 | -65 | -79 |
| pm_dump_follower | 55 deg | 74.0 | 76.2 | 77.0 | 70.6 |

Rows trimmed_fs_mismatch, dnl_out_extremes, inl_out_extremes, inl_out_nominal, comparator_offset and pm_dump_follower are the project's own. The model, logic bench and flow rows are not built yet and stand in `signoff/pending`. The DNL and INL of the nominal tt sweep of the first cut:

![DNL and INL at tt](doc/linearity_tt.png)

### Trim over mismatch

The trim-search bench runs the six-bit search on the comparator node in calibration mode for every sample, then reads full scale at code 255. Over the 40 samples the untrimmed error at t = 32 has a mean and sigma of +0.51 % and 2.22 % at slow and -1.14 % and 3.44 % at fast (2.85 % sigma at tt in the linearity bench). The trim reaches errors from -19.4 % to +33.2 %, which is 8.9 and 14.7 sigma from the mean at slow and 5.3 and 10.0 sigma at fast. After the search every sample lies within -1.01 % and +0.87 %, with a sigma of 0.32 % at slow and 0.31 % at fast.

### The ends of the OUT range

With OUT held at VDD - 0.4 V the OUT-side cascodes have 3.4 UT of VDS at the worst crossing, which gave 1.42 LSB of nominal INL before the dump follower and gives 0.17 LSB now. The worst corner is slow with OUT at 0 V (0.21 LSB), where the dump side rests one VSG above OUT. One run outside CI of the 40 mismatch samples there (`signoff sim benches/crossings.toml linearity_out --corner slow --samples 40`, 22 min on 4 cores) gave a worst sample of 0.41 LSB (sample 39) against 1.5 LSB. All crossings of the specification's ranges are recorded in the crossings record (doc/crossings.md), and every row holds at each of them.

### Layout

The unit array and ladder are drawn in Magic Tcl (`layout/unit_array.tcl`) with the kit's rppd generator: one row of 28 units with a dummy unit at each end and rows of short dummies above and below, inside a substrate ring, every dummy tied to VSS. The two units of each thermometer segment sit symmetrically about the centre, with B16 and the ladder in the middle. The cell is 46.98 um by 75.52 um (3,548 um2 against the 6,000 um2 budget) and carries 381 fF of extracted wiring. `signoff run signoff/unit_array.toml` finds no DRC error, matches LVS and holds the worst branch-weight error of 40 samples at tt, slow and fast to 0.18 LSB against the project's 0.3 LSB.

![Unit array layout](doc/unit_array_layout.png)

### Run times

We keep the 256-code sweep as a recorded benchmark, not a timed test. One sweep of the nominal core took 28, 29, 39 and 27 s of one core at tt, slow, slow_hot and fast on a quiet machine (`signoff sim signoff/bietra.toml linearity --corner NAME --samples 0`, 2026-12-23). The DC sweep that it replaced took 3 min 55 s at tt, and the two agree within 0.002 LSB at every code. Under the full load of CI the 164 sweeps averaged 34 s, and the slowest took 51 s.

The clean-clone CI run took 20 min 30 s on 8 cores (151 CPU minutes). Of its CPU time, the 164 linearity sweeps took 94 min, the trim search 15 min (80 samples), the system bench 12 min, the comparator bench 11 min, the stability bench 7 min, linearity_out 4 min and the planted circuit fault about 1 min of wall time. Netlisting, the layout, the tests and the unit array's sign-off took under a minute together.

## Building and testing

The project needs `signoff` (the sign-off command installed on the build machine), xschem, Magic, ngspice 45 with d_cosim and the Icarus shim, Icarus Verilog, GNU make, Python 3 with pytest and KLayout's Python module (`$PYTHON_EXE` or `python3`). The PDK is IHP SG13G2 under `$PDK_ROOT`; the Makefile sets PDK itself, because the machine's environment may name another kit.

| Command | What it does |
|---|---|
| `make` | netlists the xschem cells into `build/netlist`, draws the unit array into `build/layout`, compiles the logic for d_cosim and writes the testbenches' vector and line files |
| `make sim` | runs the system testbench at typical and prints its figures |
| `make test` | runs the tests of the DNL/INL extractor |
| `make check` | the test command: `make test`, then `signoff run` on every configuration in `signoff/`, then prints `signoff/pending` |
| `make blocks`, `make crossings` | the block benches at every corner and crossing, and the core benches at the crossings, outside CI (recorded in doc/crossings.md) |
| `make layout_plot` | redraws `doc/unit_array_layout.png` from the GDS |

`.ci/run` installs what it uses and calls `make check`. Only a last line of `SIGNOFF PASS` from `signoff` is a sign-off; `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, with its reason.

## Layout of the repository

| Path | Contents |
|---|---|
| `xschem/` | leaf cells: bias, mirror, servo, unit_array, current_cells, dump_follower, comparator |
| `layout/` | Magic Tcl of the unit array, and the script that adds the EXTBlock layer |
| `spice/` | `bietra_core.spice` (the analog core) and `bietra.spice` (core with the logic in d_cosim) |
| `rtl/` | SystemVerilog: bus latch, thermometer decoder, trim search, top |
| `benches/` | ngspice testbenches, the trim-search command bench, the generators of the staircase and the system testbench's vectors, and the configuration of the crossings |
| `tools/linearity.py` | DNL, INL and full-scale extractor, tested in `tests/` |
| `tests/faults/` | planted faults, applied by signoff to a copy |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design review, design notes, crossings record, plots |

The real-number model, the logic's own testbench and OpenROAD flow, the model's and the logic's planted faults and the datasheet are not built yet, and `signoff/pending` lists them.
