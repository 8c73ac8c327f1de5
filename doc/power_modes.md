# Power-down and recalibration

Each instance can be powered down and recalibrated through the programming bus that the instances already share. The plan below adds one bus line for every instance together, a control register per instance, one logic line into the analog core and a power-down input on the blocks that draw current. After RST_N an instance is powered and calibrates as before, so a chip that never writes the control register sees no change.

## Bus and register map

A new bus line BUS_C selects the register that a write reaches. A write is taken on the rising edge of CLK when BUS_WE is high and BUS_A equals ID, as before.

| BUS_C | Register | BUS_D |
|---|---|---|
| 0 | code | D[7:0] is the code, as before |
| 1 | control | D0 PD, D1 RECAL, D[7:2] reserved (write 0) |

| Bit | Name | Value after RST_N | Meaning |
|---|---|---|---|
| D0 | PD | 0 | 1 powers the instance down; 0 powers it up |
| D1 | RECAL | 0 | 1 starts a trim search; it is not stored, and a write with D1 = 0 starts nothing |

A control write always sets PD. A write with D0 = 1 and D1 = 1 powers the instance down and leaves a search pending, which runs when PD is cleared.

## Pins

| Pin | Direction | Change |
|---|---|---|
| BUS_C | in | new shared bus line, sampled on the rising edge of CLK |
| IREF | in | in power-down the pin keeps its load: the IREF diode stays on, so the chip's reference sees the same pin voltage and current in every mode |
| DONE | out | low while a search runs or is pending, high once the trim is set; it stays high through power-down |
| RST_N | in | unchanged: low at any time clears the code, the control register and the trim, and restarts the search |

## Behaviour

| Event | What the instance does |
|---|---|
| RST_N released | PD = 0, search runs, DONE after 14 cycles (as before) |
| PD set | the code and trim are kept; OUT sources nothing; the core draws only leakage |
| PD cleared, trim set | OUT returns to its code's current without a search |
| RECAL, powered, no search | DONE falls, CAL rises (every branch to the comparator, OUT carries nothing), the six-bit search runs from t = 32, DONE rises 14 cycles after the write, and the code reaches the lines on the edge after DONE |
| RECAL during a search | the search starts again from t = 32 |
| code write during a search | kept, reaches the lines on the edge after DONE (as after reset) |
| PD set during a search | the search stops and the core powers down; the search is pending and runs from t = 32 when PD is cleared, so DONE stays low until then |
| RST_N during a recalibration | as any reset: code, control register and trim cleared, search from t = 32 |

## Analog core

The logic drives a new line PD into bietra_core. Each block that draws current from VDD takes PD through its own inverter, as it takes CAL.

| Block | In power-down |
|---|---|
| bias | NB pulled to VSS (servo tails, the follower's bias and the servos' sink bias off); the cascode gates of the IB legs, the VREF leg and the NB leg switched from VNC to VSS, so no current flows from VDD through VREF, Rsh and RD; the IREF diode and VNB stay as they are |
| servo (both) | output pulled to VDD by a PMOS switch, so VG and VCAS sit at VDD and M1, M2 and every cascode are off; first stage and sink gate pulled to their off rails |
| dump follower | its PMOS bias net pulled to VDD |
| comparator | off already while CAL is low; the reference sink's gate replica (2 uA) off, with the sink's gate net on VNB through its switch, so the replica's start at wake-up cannot reach VNB |
| mirror, unit_array, current_cells | no change (drawn blocks); off through VG and VCAS |

While PD is high CAL is held low, so the comparator and the VCM buffer are off too.

## Wake-up

When PD falls, NB and the IB legs come back at once on the VNB that never left, servo_ref pulls VG down from VDD and servo_out pulls VCAS down from VDD. Full scale returns once both loops have settled. The rows are wake_time (OUT within 0.5 LSB of its final value within 20 us, codes 255 and 32) and wake_overshoot (1 LSB), at every corner. The risk is the recovery of servo_out: while VCAS comes down, S sits near VDD and the first stage is driven to its rail, and an undershoot of S below VREF by 1 mV raises M2's triode current by about 0.5 %. If the simulated overshoot is too large, VCAS is released one clock cycle after VG (a second line from the logic), so that M2 starts into a settled VG.

## Logic, model and benches

- rtl/: bus_latch takes BUS_C and writes the control register; trim_search takes a start request (RECAL, or PD cleared with a search pending) and an abort (PD set); the top holds CAL low in power-down.
- model/: output zero while PD is high; the search runs again on a recalibration.
- benches/: the system bench adds a power-down and wake-up at a mid code, and a recovery from RST_N released while IREF is off (search ends at a range end), then IREF on and RECAL; a power-down bench gives idd_power_down, out_power_down, wake_time and wake_overshoot at every corner.
