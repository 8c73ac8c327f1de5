# Bietra

Bietra is an 8-bit self-calibrating trim DAC for IHP SG13G2. It sources 0.25 uA per code into a bias line, 63.75 uA at code 255, from one 1.08 to 1.32 V supply between -40 and 85 C. Dozens of instances share one programming bus in a large mixed-signal chip. At power-up each instance trims its own full scale against the chip's 8 uA reference current IREF.

The core is a segmented current-steering array of identical rppd units (seven 32-LSB thermometer segments of two units each, one 16-LSB unit and a 4-bit R-2R ladder) below cascoded sg13_lv PMOS current cells. It rests on a linear current mirror: two triode PMOS devices whose drains are held at VDD - 0.2 V by two servo amplifiers, the second of which drives the cascode gates as a regulated cascode. Servo offset then only changes the gain, which the trim removes. The technique follows "A Low-Voltage 10-Bit CMOS DAC in 0.01-mm² Die Area" (Greenley, Veith, Chang and Moon), Sections II-A and II-D.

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
                     OUT                  dump bus ──► dump load (normal)
                                                   └─► comparator (calibration)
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

All figures are from the schematic, with the kit's models, estimated wire loads and nominal devices unless a row says samples. The tt column comes from `signoff sim signoff/bietra.toml BENCH --corner CORNER --samples 0` runs made while building the first cut; the other corners are filled in by the sign-off run in CI and are listed with their status in `signoff/pending`.

| Row | Limit | Figure at tt | Source |
|---|---|---|---|
| dnl (linearity) | 0.9 LSB | 0.003 LSB | schematic, linearity bench at tt |
| inl (linearity) | 1.5 LSB | 0.038 LSB (nominal) | schematic, linearity bench at tt |
| untrimmed error, t = 32 | reported | -0.18 % | schematic, system bench at tt |
| trimmed_fs | +/-2 % | -0.18 % (trim 32) | schematic, system bench at tt |
| search_cycles | 16 | 14 | schematic, system bench at tt |
| compliance (at slow) | 0.5 LSB | 0.032 LSB, VCAS moves 1.2 mV | schematic, compliance bench at slow |
| pm_servo_ref | 55 deg | 70.7 deg, 1.34 MHz | schematic, stability bench at tt, 0 pF |
| pm_servo_out | 55 deg | 77.7 deg, 2.04 MHz | schematic, stability bench at tt, 0 pF |
| supply_current | 500 uA | 123 uA | schematic, system bench at tt |
| function_typical | 0 failures | 0 | schematic, system bench at tt |
| comparator_offset (project) | 127 nA | -65 nA at slow_hot | schematic, comparator bench at slow_hot |

## Building and testing

The project needs `signoff` (the sign-off command installed on the build machine), xschem, ngspice 45 with d_cosim and the Icarus shim, Icarus Verilog, GNU make and Python 3 with pytest. The PDK is IHP SG13G2 under `$PDK_ROOT`.

| Command | What it does |
|---|---|
| `make` | netlists the xschem cells into `build/netlist`, compiles the logic for d_cosim and writes the system testbench's vector file |
| `make sim` | runs the system testbench at typical and prints its figures |
| `make test` | runs the tests of the DNL/INL extractor |
| `make check` | the test command: `make test`, then `signoff run` on every configuration in `signoff/`, then prints `signoff/pending` |

`.ci/run` installs what it uses and calls `make check`. Only a last line of `SIGNOFF PASS` from `signoff` is a sign-off; `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, with its reason.

## Layout of the repository

| Path | Contents |
|---|---|
| `xschem/` | leaf cells: bias, mirror, servo, unit_array, current_cells, comparator |
| `spice/` | `bietra_core.spice` (the analog core) and `bietra.spice` (core with the logic in d_cosim) |
| `rtl/` | SystemVerilog: bus latch, thermometer decoder, trim search, top |
| `benches/` | ngspice testbenches and the system testbench's vector generator |
| `tools/linearity.py` | DNL, INL and full-scale extractor, tested in `tests/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design review and design notes |

The layout of the unit array, the real-number model, the logic's own testbench and OpenROAD flow, the planted faults and the datasheet are not built yet; `signoff/pending` lists them.
