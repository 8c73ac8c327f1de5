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
| D1 | RECAL | 0 | 1 requests a trim search; a write with D1 = 0 requests nothing |

Every control write loads PD from D0. A search request is held in a pending bit, which RECAL sets, and which PD set during a search also sets. The pending bit is cleared only when its search starts or by RST_N, and no control write clears it. A write with D0 = 1 and D1 = 1 powers the instance down and leaves a search pending, which runs when PD is cleared.

## Pins

| Pin | Direction | Change |
|---|---|---|
| BUS_C | in | new shared bus line, sampled on the rising edge of CLK |
| IREF | in | in power-down the pin keeps its load. The IREF diode stays on, so the chip's reference sees the same pin current and, in steady state, the same voltage within a few mV. IREF may be removed while PD is high. |
| DONE | out | high when the trim is set and OUT carries the code. It falls on the edge that takes a write setting PD, and it is low in power-down, through the wake hold and while a search runs or is pending. |
| RST_N | in | low at any time clears the code, the control register, the pending bit, the wake hold and the trim, and restarts the search as after power-up |

## Behaviour

| Event | What the instance does |
|---|---|
| RST_N released | PD = 0 and the search runs from t = 32 with no settle wait. DONE rises on the 14th rising edge that finds RST_N high, as before, and the code reaches the lines on the next edge. |
| PD set | On the edge that takes the write PD rises, the steering lines go to code 0 and DONE falls. The code and trim are kept. OUT sources nothing but leakage, and the core draws only leakage. |
| PD cleared, trim set | The lines stay at code 0 through the wake hold. The code reaches them on the eighth edge after the edge that takes the write, and DONE rises on that edge. |
| RECAL, powered, no search | On the edge that takes the write DONE falls and CAL and CRST rise (every branch to the comparator, OUT carries nothing). CRST falls eight edges later, when the first trial (t = 32) starts to integrate. DONE rises on the 19th edge after the write's edge, and the code reaches the lines on the 20th. |
| RECAL during a search | The search starts again on that edge, settle wait included, whether the write lands in the trials or in the wait. |
| code write during a search | kept, reaches the lines on the edge after DONE |
| code write in power-down or the wake hold | kept, reaches the lines on the eighth edge after the write that clears PD, or on the edge after it is written if that comes later. With a search pending it waits for the edge after DONE. |
| PD set during a search | CAL and CRST fall on that edge and CSTB stays low from the next falling edge. The search is pending, so DONE stays low, and the trim register keeps a partial result until the search runs again. |
| PD cleared, search pending | The search starts on the edge that takes the write, exactly as for a RECAL. The wake hold runs beneath it, so the lines stay at code 0 until the edge after DONE. |
| control write with D1 = 0 while a search is pending | The search stays pending until a write clears PD. |
| control write with D0 = 0 to a powered instance | nothing, and the wake hold does not start again |
| RST_N during a recalibration, the wake hold or power-down | as any reset (code, control register, pending bit and trim cleared, search from t = 32 with DONE 14 cycles after release) |

The search after RST_N keeps its 14 cycles, because search_cycles allows 16, and so it has no settle wait. A short RST_N pulse, in power-down or during a recalibration, leaves the servos and the reference sink only the reset itself and the two synchroniser cycles before the first decision (Design review, Review of the power-down and recalibration plan, case 35). The logic puts no bound on the length of RST_N.

Two rules apply at the chip:

- RECAL and the write that clears PD need IREF to have been valid for 10 us, as RST_N does, and IREF must move by less than 0.1 % over the 19 us of a search. The sink and IB both follow VNB at once, while the DAC follows through both servos about 1 us later, so a moving reference is not cancelled.
- OUT carries nothing from a RECAL until the code reaches the lines, 20 cycles (20 us at 1 MHz). A chip recalibrates an instance only while the block that it biases can go without bias.

## Analog core

The logic drives a new line PD into bietra_core. Each block that draws current from VDD takes PD through its own inverter, as it takes CAL. The bias cell's internal net PD (the NB leg's PMOS diode) is renamed NBP before the port is added.

| Block | In power-down |
|---|---|
| bias | A PMOS switch between VDD and the VREF resistor opens, so VREF and RD fall to VSS and the IB and VREF legs carry nothing. An NMOS switch between XMCP and the NB leg's PMOS diode opens and NB is pulled to VSS (servo tails, the follower's bias and the servos' sink bias off). Every cascode gate stays on VNC, and the IREF diode and VNB stay as they are. |
| servo (both) | output pulled to VDD by a PMOS switch, so VG and VCAS sit at VDD and M1, M2 and every cascode are off. First stage and sink gate pulled to their off rails. |
| dump follower | its PMOS bias net pulled to VDD, and its output switch XMOFF takes CAL or PD, so SINK rests at its floor |
| comparator | off already while CAL is low. The reference sink's gate replica (2 uA) is cut by an NMOS switch in XMRB's drain, and the sink's gate net sits on VNB through its switch. |
| mirror, unit_array, current_cells | no change (drawn blocks); off through VG and VCAS |

While PD is high CAL is held low, so the comparator and the VCM buffer are off too. Cutting the legs at their top leaves no gate on VNC to be charged through RISO at wake-up, so the IREF pin sees only the channel charge of the bottom devices on VNB as they leave triode.

## Wake-up

When PD falls, NB and the IB legs come back on the VNB that never left, servo_ref pulls VG down from VDD and servo_out pulls VCAS down from VDD. Servo_out's first stage stays at its rail until S passes VREF, and a numerical model of the loop puts S 40 to 65 mV below VREF before the loop takes over, which would give OUT 5 to 15 % of overshoot. The steering lines therefore stay at code 0 through the wake hold, so both loops recover with every branch on the dump bus, and OUT then sees an ordinary code step from code 0. In the same model the loops settle within 1.6 us, against the 8 us of the hold.

## Logic, model and benches

- rtl/: bus_latch takes BUS_C and writes the control register. The top holds the pending bit and counts the wake hold, and the decoder sends every branch to the dump bus from the edge that sets PD to the end of the hold. trim_search takes a start (RECAL, or PD cleared with a search pending) and an abort (PD set during a search). After a start it holds CAL and CRST high for eight cycles before its first integration, and after RST_N it integrates at once. The abort drops CAL on the edge that sets PD, so CAL is low throughout power-down. The top's parameter SETTLE_CYCLES (8) sets both the hold and the wait.
- model/: the model follows the lines, so OUT is zero while PD is high and carries only code 0's leakage through the wake hold. The model bench checks both, DONE on the 19th edge after the one that takes RECAL, and the full scale after each wake-up.
- tests/logic: the logic bench checks on every edge that the lines are at code 0 and DONE is low in power-down and through the hold, that the code and DONE arrive on the eighth edge after the write that clears PD, that DONE is high only with the code on the lines or on the edge that ends a search, and that a started search holds CAL and CRST with t = 32 for eight cycles before it integrates. PD, RECAL, both together and a control write with neither land on every edge of a search from reset, from RECAL and from a pending search, including the wait. Code writes, control writes, PD, RECAL and RST_N land on every edge of the hold, and a pending search is carried through control writes with D1 = 0.
- benches/: the system bench adds these sequences, each counted in function and function_typical, with each trim also in trimmed_fs:
  - a power-down and wake-up at a mid code;
  - a recovery from RST_N released while IREF is off, whose first trim is printed and not judged, then IREF on and RECAL written exactly 10 us later;
  - IREF off and on again during power-down;
  - PD set during a search, writes with D0 = 1 and D1 = 0, then PD cleared;
  - an 8 us RST_N pulse during power-down.

  OUT averaged over a recalibration's search must read below 0.5 LSB.
- trim_restart adds a RECAL in normal mode and a pending search released by PD to its trial_error row.
- A power-down bench gives these rows at every corner, with the logic's leakage added from the kit's Liberty because d_cosim draws none:

| Row | Limit |
|---|---|
| idd_power_down | 1 uA at tt, printed at every corner |
| out_power_down | 25 nA (0.1 LSB) |
| wake_time (OUT within 0.5 LSB of its final value, codes 255 and 32) | 20 us |
| wake_overshoot (codes 255 and 32) | 1 LSB |
| iref_shift_mv (the IREF pin against normal mode) | 5 mV |
| iref_step_mv (largest IREF pin excursion at a PD edge, also PD set during a search) | 50 mV |

## State

None of these modes is in the IP yet. A first build of the logic and of the core's power-down was simulated on 2026-12-24 (`signoff sim signoff/bietra.toml NAME --corner NAME --samples 0`, one thread each, schematic with the drawn blocks extracted), and three results change the plan above.

| Run | Result |
|---|---|
| power_down, core alone, code on the lines from the PD edge, tt, slow, slow_hot, fast | supply in power-down 0.11, 0.007, 0.21 and 2.4 uA; OUT 1.6, 3.3, 10.8 and 23.4 nA; wake time 4.4, 6.6, 4.5 and 3.3 us; overshoot at most 0.02 LSB |
| power_down with the lines held at code 0 for the 8-cycle wake hold, tt | wake time 8.2 us, overshoot 1.67 LSB at code 255 |
| system with the sequences above (power-down at code 128, release while IREF is off, recalibration), tt | 0 failures; trim 63 without IREF and 33 after the recalibration, as after the first search; full scale +0.29 % after it; OUT 0.004 LSB in power-down and 0.001 LSB during the search; 0.12 uA from VDD in power-down |

- The core wakes without overshoot when its servos start with the code already on the lines, because servo_out's power-down switch holds S at VSS and VCAS rises from VDD only as fast as the loop allows. The wake hold turns the same wake-up into a full-scale code step 8 us later, which overshoots by 1.67 LSB at tt. The hold is therefore dropped, and the code goes to the lines on the edge that clears PD. The settle wait before a started search stays.
- Holding the lines through an enable source in the static-code include lost the power-down operating point at slow (gmin and source stepping failed), so the power-down bench drives its own line sources.
- OUT leaks 23.4 nA at fast against the 25 nA row with code 255 on the lines, and 4.3 nA with the lines at code 0 (case 39), so the lines go to code 0 in power-down as planned.
