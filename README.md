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

All figures are schematic: the kit's models with estimated wire loads, nominal devices unless the row says samples (40 fixed-seed mismatch samples). They come from one `signoff run signoff/bietra.toml` of the first cut (91 minutes on 8 cores). That run still used an ideal 8 uA testbench reference with 10 MOhm in parallel; it lost one of the 160 mismatch runs (fast, sample 11) when the operating point ran away at the IREF pin, so the testbenches now take IREF from a PMOS mirror. After that change the linearity, system, stability (fast, 5 pF) and compliance benches were rerun at one corner each with `signoff sim` and moved by less than 0.01 LSB, 0.01 %, 0.2 deg and 1.2 uA.

| Row | Limit | tt | slow | slow_hot | fast |
|---|---|---|---|---|---|
| dnl, nominal | 0.9 LSB | 0.003 | 0.004 | 0.010 | 0.010 |
| dnl, worst of 40 samples | 0.5 LSB (stretch) | | 0.263 | 0.252 | |
| monotonic with DNL of 0.9 LSB or less | 38 of 40 | | 40 | 40 | |
| inl, worst of 40 samples | 1.5 LSB | 0.277 | 0.320 | 0.344 | 0.292 (39 runs) |
| untrimmed error at t = 32, worst sample | reported | 11.3 % | 10.1 % | 10.5 % | 12.6 % |
| trimmed_fs | +/-2 % | -0.18 % | -0.14 % | +0.06 % | -0.24 % |
| search_cycles | 16 | 14 | 14 | 14 | 14 |
| compliance | 0.5 LSB | | 0.032 | | |
| pm_servo_ref, 0 and 5 pF | 55 deg | 70.7 | 58.7 | 76.6 | 73.3 |
| pm_servo_out, 0 and 5 pF | 55 deg | 77.7 | 88.5 | 81.5 | 69.7 |
| supply_current at code 255 | 500 uA | 123 | | | |
| function_typical, function | 0 failures | 0 | 0 | 0 | 0 |
| dnl_out_extremes (OUT at 0 V and VDD - 0.4 V) | 0.9 LSB | 0.028 | 0.024 | 0.040 | 0.028 |
| inl_out_extremes (OUT at 0 V and VDD - 0.4 V) | 1.5 LSB | 0.81 | 0.60 | 1.15 | 0.89 |
| comparator_offset, 10 mV latch offset | +/-127 nA | -71 | -83 | -65 | -79 |

The last three rows are the project's own, added after the second review of the plan (see the design review). The servo loops cross at 1.34 MHz (servo_ref) and 2.04 MHz (servo_out) at tt and at 0.77 MHz (servo_ref) at fast. The DNL and INL of the nominal tt sweep:

![DNL and INL at tt](doc/linearity_tt.png)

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
