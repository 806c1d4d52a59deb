# bog-zero-ldo datasheet

bog-zero-ldo is a 1.2 V linear regulator for an always-on domain in IHP SG13G2, built on the 3.3 V devices (sg13_hv). It needs no external capacitor: its 200 pF output capacitor is on chip, and the loop stays stable from 50 uA to 5 mA over a 2.7 to 3.6 V input and -40 to 125 C. A common-source gain stage in front of the PMOS pass device and a lead doublet from Cf2 across the upper divider resistor give it a second pole-zero cancellation in place of the usual output capacitor's ESR zero. There is no trim, so every figure below is untrimmed.

```
                VIN
       +---------+---------------+-----------+------------+
       |         |               |           |            |
IBIAS -+ ldo_bias+--- bias line -+-----------+            |
       |  M1     |               |           |            |
       +---------+         +-----+-----+ +---+------+ +---+------+
                           |           | |          | |          |
VREF ----------------------+ + ldo_ea  +-+ ldo_gain +-+ ldo_pass +--+------- VOUT
                        +--+ -  Cs, M9 | |  M6, M7  | |  MP, Cc1 |  |
                        |  | M2B at SS | | slope M18| |  Rz      |  |
                        |  +--+----+---+ |  M13 hold| +----+-----+  |
                        |     |    |     +----+-----+      |GATE    |
                        |     |    |EAOUT     |   +--------+-----+  |
                        |     |    +----------|---+ ldo_limit:   |  |
                        |     |               |   | sense MS,    |  |
                        |     |               |   | bias copy MR |  |
                        |     |SS             |   +--------+-----+  |
                        |     |               |HOLD_N      |GATE    |
                        |  +--+---------------+------------+-----+  |
EN ---------------------|--+ ldo_enable: receiver, EN filter,    +--+
READY <-----------------|--+ latch, bias cut, delay, hold,       |  |
                        |  | soft-start, READY, discharge        |  |
                        |  +-------------------------------------+  |
                        |      FB    +---------------------+        |
                        +------------+ ldo_divider         +--------+
                                     | Rf2 || Cf2, Rf1     |        |
                                     | foot switch on FWD  |        |
                                     +---------------------+        |
                        +-------------------------------------+     |
          VB, RAIL, <---+ ldo_reverse: VOUT against VIN,      +-----+
          FWD, GATE     | powered from VB; pass well, gate    |     |
                        | rail and pull, discharge, feet      |     |
                        +-------------------------------------+     |
                        +-------------------------------------+     |
   PG to ldo_enable <---+ ldo_ready: own divider, comparator  +-----+
                        | against VREF, deglitch on the fall  |     |
                        +-------------------------------------+  +--+--------+
                                                                 | ldo_cout  |
                                                                 | 200 pF    |
                                                                 +-----------+
```

`ldo_enable` also cuts the bias line, ties EAOUT low while off, and compares SS with VREF to time READY (design note on the power-down).

## Pins

| Pin | Direction | Condition |
|---|---|---|
| VIN | supply | 2.7 to 3.6 V |
| VSS | ground | |
| VREF | input | 0.5 V. It drives a PMOS gate and draws no DC current. Every figure is taken with a 10 kohm source, whose thermal noise (12.9 nV/rtHz) is part of the noise figure. |
| IBIAS | input | 2 uA nominal, sunk from the pin. The loop, load-step, start-up and current-limit rows are met from 1.5 to 2.5 uA (bias range below). The pin sits one Vsg of M1 below VIN: 1.76 V at worst (ss_cold, 2.7 V) and 2.92 V at most (ff_hot, 3.6 V), from the `dc` bench of the CI run. The sink must hold its current over that range. While no current flows, the pass device is held off. In shutdown the pin is pulled to VIN and the sink's current flows through the enable block, not through the core. |
| EN | input | VIN domain, driven by 1.2 V logic or by VIN. On at 1.0 V or more, off at 0.4 V or less, with at least 67 mV of hysteresis. A low pulse on EN acts only once it has lasted for the filter's time (EN filter below). An internal pull-down (six long NMOS in series) turns an open pin off. It draws at most 0.74 uA in each case of its row: EN at VIN, EN at 3.6 V with VIN at 2.7 V, and EN at 1.2 V with VIN at 0 V. Tie to VIN for an always-on regulator. |
| READY | output | VIN domain, push-pull (4 um PMOS, 2 um NMOS). A power-good: high once the soft-start has ended and the output is above READY's rising threshold; low after a deglitch of a few microseconds once the output falls below its falling threshold (protections below); low within 1 us after EN falls, and low throughout shutdown. Its thresholds and the end of the soft-start are set by VREF, so while VREF is absent or still rising READY can be high with the output near 0 V. |
| VOUT | output | 1.2 V, 50 uA to 5 mA. No external capacitor is needed, and none has been simulated. Pulled to VSS in shutdown. Let go of while a backup supply holds it above VIN (protections below). |

## Electrical characteristics

Each figure below comes from the extracted core, that is the `signoff run signoff/ldo.toml` of `.ci/run`. That run takes every block as its extracted netlist, which holds capacitance only. The blocks are joined by plain nodes, except in the loop benches, which add the estimated wire loads between blocks (design note on the whole macro). The load step, the start-up and the wake-up were also run on the whole extracted macro (`signoff run signoff/ldo_macro.toml` of `.ci/run`), and the macro's figures are given beside the table. EN is tied to VIN in every row of this table. Min and max are taken over the five corners of the specification: tt (3.3 V, 27 C), ss_hot (2.7 V, 125 C), ss_cold (2.7 V, -40 C), ff_cold (3.6 V, -40 C) and ff_hot (2.7 V, 125 C). Where the bench sweeps them, they are also taken over loads, supplies and samples. Typ is the worst figure at tt. The bias current is 2 uA.

| Parameter | Conditions | Min | Typ | Max | Limit |
|---|---|---|---|---|---|
| Output voltage | 50 uA and 5 mA, no mismatch | 1.20004 V | 1.20007 V | 1.20009 V | 1.164 to 1.236 V |
| Output voltage with mismatch | 2.7 and 3.6 V, 50 uA and 5 mA, 20 samples | 1.1927 V | | 1.2049 V | 1.164 to 1.236 V |
| Phase margin | 50 uA to 5 mA, worst of the outer loop and every loop | 51.8 deg (ff_hot) | 56.1 deg | | at least 45 deg |
| Undershoot | 50 uA to 5 mA in 1 us | 77.8 mV | 103.5 mV | 150.6 mV (ss_hot) | at most 200 mV |
| Settling to 1 % | same step, from the start of the edge | 1.91 us | 2.46 us | 3.40 us (ss_hot) | at most 5 us |
| Overshoot on release | 5 mA to 50 uA in 1 us | 68.0 mV | 93.8 mV | 138.1 mV (ss_hot) | none, datasheet figure |
| PSRR at 10 kHz | 5 mA, 2.7 and 3.6 V | 71.6 dB (ss_hot) | 77.3 dB | 82.6 dB | at least 40 dB |
| Start-up peak | 10 us ramp to 3.3 V, four bias orders, 50 uA and 5 mA | 1.207 V | 1.252 V | 1.311 V (ff_hot) | at most 1.4 V |
| Start-up error at 30 us | first two orders | 0.0000 % | 0.0002 % | 0.0007 % (ss_hot) | at most 1 % |
| Ground current | 50 uA and 5 mA, divider, EN pull-down and current limit included, tt only | | 89.9 uA | | at most 120 uA |
| Output noise at 100 kHz | 5 mA, estimate from .noise | 91.2 nV/rtHz | 120.1 nV/rtHz | 170.0 nV/rtHz (ss_hot) | stretch, at most 200 |
| Phase margin, stretch | as above | 51.8 deg | 56.1 deg | | stretch, at least 60 deg, missed |
| Model against transistors | static output, no mismatch | 0.00001 mV | 0.020 mV | 0.020 mV (tt) | at most 3 mV |
| Inner loop overshoot | EA input held, small load steps | 1.73 % | 2.35 % | 3.32 % (ff_cold) | own row, at most 25 % |
| p_f over the crossover | every load | 1.99 (ss_cold) | 3.87 | 8.10 | own row, at least 1 |
| Output with no bias current | 10 us ramp to 3.3 V | 0.055 V | 0.066 V | 0.068 V (ss_hot) | own row, at most 1.4 V |
| Line step | 2.7 to 3.6 V and back in 1 us, 50 uA and 5 mA, each edge | 57.2 mV | 72.6 mV | 94.7 mV (ss_hot) | own row, at most 150 mV |

The phase margin, p_f, inner-loop, start-up and no-bias rows take the worst figure at each corner, and min and max are then taken over the corners. The 60-degree stretch row is missed by 8.2 degrees. Three recorded attempts and the ground-current room show it is out of reach with this topology (design note on the 60-degree stretch row); Cf2 at 5 pF, which holds p_f over the bias range, cost about 1.4 degrees of it.

**On the whole macro.** The four rows that `signoff/ldo_macro.toml` judges on the extracted macro, beside the same rows on the schematic (all row benches run with `--schematic`) and on the leaf-extracted core (the CI run), worst over the five corners:

| Row | Schematic | Leaf-extracted | Macro-extracted | Limit |
|---|---|---|---|---|
| Undershoot, 50 uA to 5 mA in 1 us | 148.7 mV (ss_hot) | 150.6 mV (ss_hot) | 151.9 mV (ss_hot) | at most 200 mV |
| Settling to 1 % | 3.42 us (ss_hot) | 3.40 us (ss_hot) | 3.40 us (ss_hot) | at most 5 us |
| Start-up peak, four orders | 1.298 V (ff_hot) | 1.311 V (ff_hot) | 1.315 V (ff_hot) | at most 1.4 V |
| Wake-up to within 1 % | 17.7 us (ss_hot, 3.6 V) | 18.1 us (ss_hot, 3.6 V) | 18.1 us (ss_hot, 3.6 V) | at most 25 us |

## Power-down and wake-up

The rows of the mode are the project's own, in `signoff/ldo.toml`. Every figure comes from the same CI run on the extracted core, at the five corners and at 2.7 and 3.6 V; the bench that makes each is named. Typ is the worst figure at tt. Timing is in the curves below.

| Parameter | Conditions | Bench | Min | Typ | Max | Limit |
|---|---|---|---|---|---|---|
| EN on threshold | EN rising slowly | `enable` | 0.656 V | 0.776 V | 0.856 V (ss_cold) | at most 1.0 V |
| EN off threshold | EN falling slowly | `enable` | 0.494 V (ff_hot) | 0.638 V | 0.734 V | at least 0.4 V |
| EN hysteresis | on less off | `enable` | 67.5 mV (ff_cold) | 79.6 mV | 98.4 mV | at least 50 mV |
| EN input current | EN at VIN; at 3.6 V with VIN at 2.7 V; at 1.2 V with VIN at 0 | `enable` | below 0.001 uA | 0.505 uA | 0.738 uA (ff_cold) | at most 1 uA |
| EN low for 200 ns | 1 kohm, 10 ns edges, 50 uA and 5 mA: output departure | `en_glitch` | 0.0962 % | 0.1082 % | 0.1177 % (ff_cold) | at most 1 % |
| EN low for 200 ns | same runs: lowest READY over the supply | `en_glitch` | 0.99117 (ss_cold) | 0.99183 | 0.99272 | at least 0.5 |
| Shutdown current | 100 us after EN falls from 5 mA, beyond the sink's own current, sink held and cut | `shutdown` | 0.0008 uA (ss_cold) | 0.0010 uA | 0.0730 uA (ff_hot) | at most 1 uA |
| Discharge time | EN falls at no load, output below 0.1 V | `shutdown` | 0.83 us | 1.04 us | 1.37 us (ss_hot) | at most 10 us |
| READY fall | after EN falls | `shutdown` | 0.61 us | 0.71 us | 0.85 us (ss_hot) | at most 1 us |
| Wake-up settling | EN rises, supply, VREF and bias settled, to within 1 %, 50 uA and 5 mA | `wakeup` | 13.3 us | 15.5 us | 18.1 us (ss_hot) | at most 25 us |
| Wake-up peak | same runs | `wakeup` | 1.20044 V | 1.20055 V | 1.20076 V (ss_cold) | at most 1.26 V |
| READY delay | after EN rises | `wakeup` | 16.0 us | 18.4 us | 21.3 us (ss_hot) | at most 30 us |
| Output error at READY | when READY rises | `wakeup` | 0.009 % | 0.018 % | 0.023 % (ss_cold) | at most 1 % |
| Mode change peak | EN low for 2 us at 5 mA; EN low 10 us into a wake-up, high 2 us later | `mode_change` | 1.2016 V | 1.2022 V | 1.2027 V (ff_cold) | at most 1.26 V |
| Output while off, 10 us ramp | EN low, VIN to 3.6 V | `off_ramp` | 0.0740 V | 0.0861 V | 0.0999 V (ss_hot) | at most 0.1 V |
| Output while off, 1 us ramp | EN low, VIN to 3.6 V | `off_ramp` | 0.0690 V | 0.0817 V | 0.0958 V (ss_hot) | at most 0.2 V |
| Output on a 1 us supply ramp | EN tied to VIN, to 2.7 and 3.6 V, 50 uA and 5 mA | `fast_ramp` | 1.20044 V | 1.20055 V | 1.20076 V (ss_cold) | at most 1.4 V |
| Output after a supply dip | from 3.3 or 3.6 V to 2.0 V for 20 us, 1 us edges, 50 uA and 5 mA | `supply_dip` | 1.269 V | 1.286 V | 1.313 V (ss_hot) | at most 1.4 V |

With EN tied to VIN the regulator wakes up by itself as the supply rises from 0 V or from below EN's off threshold: the wake-up delay holds the pass gate at VIN for about 7 us (tt) after the supply passes the on threshold, and the soft-start then lifts the output from zero. On such a 1 us supply ramp the output therefore never passes its regulated value. The supply-dip row covers dips to 2.0 V, where the loop keeps regulating. A dip to 1.0 V leaves EN tied to VIN on, so no new wake-up runs: the loop sits in dropout with the pass gate near 0 V, and on the return the fully-on pass device charges the output before the loop recovers. For a dip of 2 us with 1 us edges the output rises above 1.4 V on the return (runs on the whole extracted macro outside the project's benches). Such a dip lies outside the specified input range of 2.7 to 3.6 V, and no row of the specification binds it.

In regulation the mode lowers the loop margin by at most 0.06 deg and adds 1.16 uA of ground current at tt, EN pull-down included (a copy without `ldo_enable`, run beside the product with `signoff sim signoff/ldo.toml loop iq` on the extracted core; design note on the power-down). The EN filter added 1.46 uA more at tt and moved no margin by more than 0.01 deg (the same runs with and without it, design note on the EN filter).

**What sets the shutdown current.** In shutdown the gate hold ties the pass gate to VIN and the discharge device holds VOUT near 0 V, so the 800 um pass device leaks from VIN through the output node to VSS. The datasheet bench `pass_leakage` (`signoff sim signoff/ldo.toml pass_leakage`, the pass device alone with its gate at VIN and its drain at 0 V, at 2.7 and 3.6 V) gives that leakage beside the shutdown current of the CI run:

| Corner | Shutdown current | Pass device leakage | Set by |
|---|---|---|---|
| tt | 0.74 to 1.08 nA | 0.05 to 0.33 nA | the rest of the circuit's leakage, not apportioned |
| ss_hot | 14.8 to 17.2 nA | 11.7 to 13.6 nA | the pass device |
| ss_cold | 0.56 to 0.68 nA | 0.03 to 0.30 pA | the rest of the circuit's leakage, not apportioned |
| ff_cold | 0.64 to 1.99 nA | 0.17 to 1.41 nA | the pass device and the rest, not apportioned |
| ff_hot | 66.5 to 83.7 nA | 61.2 to 76.7 nA | the pass device |

This table comes from the CI run before the blocks other than the EA, the gain stage and the divider were drawn, and it was not made again. At 125 C the pass device's leakage is 79 to 92 % of the shutdown current. Below it, about 0.5 to 0.8 nA comes from the rest of the circuit. Before the EN filter and the current limit were added the cold figures were 7 to 8 pA (ss_cold), so the new devices are the likely source, but the rest of the shutdown current is not broken down further here. The pass device's leakage is from the `pass_leakage` run made before those changes, which do not touch the pass device.

## Current limit

A sense finger MS at the pass gate and source, 1/1000 of the pass width, carries a copy of the pass current. Its drain is held near VSS by twelve copies of 1 uA from the bias line, and the excess above that threshold is mirrored four times onto the EA output, so that the gain stage lifts the pass gate (design note on the current limit). The limit therefore follows IBIAS, and it does not act at the rated 5 mA at any corner. The rows are the project's own, from the CI run on the extracted core (`limit`, `limit_standing` and `limit_step`). The sense finger is drawn inside the pass array, between its two halves, so that both see the same gradient (design note on the pass device layout).

| Corner | Short current through 1 ohm, 2.7 / 3.6 V | Onset (output 1 % low), 2.7 / 3.6 V | Limit's own current at 5 mA | Peak after a 10 us short | Settling after 5 to 30 mA in 1 us |
|---|---|---|---|---|---|
| tt | 13.85 / 13.84 mA | 10.70 / 10.75 mA | 6.88 uA | 1.268 V | 1.03 us |
| ss_hot | 14.50 / 14.48 mA | 11.17 / 11.26 mA | 6.56 uA | 1.269 V | 1.06 us |
| ss_cold | 13.76 / 13.75 mA | 10.70 / 10.74 mA | 6.85 uA | 1.259 V | 1.50 us |
| ff_cold | 13.19 / 13.19 mA | 10.17 / 10.21 mA | 7.24 uA | 1.266 V | 1.50 us |
| ff_hot | 14.03 / 14.03 mA | 10.72 / 10.79 mA | 6.86 uA | 1.276 V | 1.02 us |
| Limit | at most 20 mA | at least 7.5 mA | at most 10 uA | at most 1.4 V | at most 10 us |

The short current is the mean over the last 2 us of the short, worst of a short from 50 uA and from 5 mA. For the first 0.3 us of a short the current peaks at 33 to 51 mA (tt, ss_hot and ff_cold), while the output capacitor discharges and the EA output swings. The limit is soft: between the onset and a shorted output the current rises by about 3 mA. The settling is read to within 1 % of the limited output, with no overshoot. The curve of the output against load current is under Curves.

At 1.5 and 2.5 uA of bias (`make bias_range`) the short current is at most 18.15 mA (ss_hot, 2.5 uA) and the onset at least 7.63 mA (ff_cold, 1.5 uA). MS is one small device, so its mismatch moves the onset. No mismatch samples were run on the limit's rows.

## EN filter

EN must stay low for a time set by a 0.25 uA copy of the bias current charging 180 fF to VREF before anything acts. A latch then turns the regulator fully off, with the discharge, and a later EN high runs the whole wake-up. A shorter low pulse is ignored. The rows are the project's own (`en_glitch`, CI run on the extracted core, EN low for 200 ns through 1 kohm with 10 ns edges, 50 uA and 5 mA, 2.7 and 3.6 V):

| Parameter | Worst | Limit |
|---|---|---|
| Output departure from its settled value | 0.118 % (ff_cold, 3.6 V) | at most 1 % |
| Lowest READY, over the supply | 0.99117 (ss_cold, 2.7 V) | at least 0.5 |

The datasheet bench `en_pulse` (`signoff sim signoff/ldo.toml en_pulse`, and `--at ibias=1.5u,2.5u`, on the extracted core, 5 mA, each corner at its own supply) steps the width of the EN low pulse from 50 ns to 2 us and then halves the step. A width is ignored when the output stays within 1 % with READY high, and obeyed when READY falls, the output falls below 0.1 V and a full wake-up follows. The widths are at the source, before 1 kohm and 10 ns edges.

| Corner | 1.5 uA, longest ignored / shortest obeyed | 2 uA | 2.5 uA |
|---|---|---|---|
| tt (3.3 V) | 643 / 650 ns | 500 / 506 ns | 412 / 418 ns |
| ss_hot (2.7 V) | 775 / 781 ns | 612 / 618 ns | 512 / 518 ns |
| ss_cold (2.7 V) | 687 / 693 ns | 537 / 543 ns | 443 / 450 ns |
| ff_cold (3.6 V) | 550 / 575 ns, partial at 562 ns | 431 / 437 ns | 350 / 356 ns |
| ff_hot (2.7 V) | 643 / 650 ns | 506 / 512 ns | 418 / 425 ns |

Every pulse of 350 ns or less is ignored at every corner and bias, and every pulse of 781 ns or more turns the regulator off. The filter's own time is set by C VREF / I, so it scales with the bias current and the MIM corner. One width gave a partial response: at ff_cold with 1.5 uA, a 562 ns pulse took READY low and dipped the output by 24 mV without a full off, because the latch stopped near its balance point. It stands on the pending list (design note on the EN filter). These widths come from runs of the EN filter before the current limit was merged in and before the enable block was drawn, and `en_pulse` was not run again after either. The drawn block raised the departure of `en_glitch` from 0.0025 % to 0.12 %, so the widths may have moved. At the crossings of the ranges no width gave a partial response (design note on the EN filter).

## Bias range

IBIAS may lie anywhere from 1.5 to 2.5 uA. `make bias_range` runs `loop`, `load_step`, `startup`, `limit` and `limit_step` at both ends at the five corners on the extracted core (notes on the runs outside CI), and every binding row and every row of the limit is met there:

| Row | Worst over both ends | Where | Limit |
|---|---|---|---|
| Phase margin | 50.1 deg | ff_hot, 2.5 uA | at least 45 deg |
| p_f over the crossover | 1.597 | ss_cold, 2.5 uA | own row, at least 1; 1.2 aimed for |
| Undershoot, 50 uA to 5 mA in 1 us | 170.0 mV | ss_hot, 1.5 uA | at most 200 mV |
| Settling to 1 % | 4.05 us | ss_hot, 1.5 uA | at most 5 us |
| Start-up peak, four orders | 1.332 V | ff_hot, 2.5 uA | at most 1.4 V |
| Start-up error at 30 us | 0.067 % | ss_hot, 1.5 uA | at most 1 % |
| Short current through 1 ohm | 18.15 mA | ss_hot, 2.5 uA, 2.7 V | at most 20 mA |
| Onset of the limit | 7.63 mA | ff_cold, 1.5 uA, 2.7 V | at least 7.5 mA |
| Limit's own current at 5 mA | 7.54 uA | ff_cold, 2.5 uA, 3.6 V | at most 10 uA |
| Peak after a 10 us short | 1.280 V | ff_hot, 1.5 uA, 3.6 V | at most 1.4 V |
| Settling after 5 to 30 mA into the limit | 1.77 us | ss_cold, 1.5 uA | at most 10 us |

The figures are the row lines that `signoff sim` prints over the ten runs of each bench, from runs made before the pass device, the capacitor array and the enable block were drawn. With the bias cell, the limit and the capacitor array drawn, `loop` and `limit` at both ends gave the same worst figures (design note on those blocks). A lower bias current slows the loop, so the load step tightens there, and a higher one speeds it up towards the doublet, so the margin and p_f tighten. The limit's threshold is a copy of the bias current, so its onset is lowest at 1.5 uA (0.13 mA of room at ff_cold) and its short current highest at 2.5 uA. The wake-up was run at both ends before the slope detector, the EN filter and the current limit (settling 24.2 us and READY 26.9 us at worst, ss_hot, 1.5 uA) and was not run again after them. The other rows of the power-down were run at 2 uA only.

## Protections

**Reverse blocking.** A comparator in `ldo_reverse`, powered from the well node VB, compares VOUT with VIN. Once VOUT comes within 25 to 49 mV of VIN (extracted block, five corners; 21 to 33 mV of hysteresis on the way back), it moves the wells of the pass device and of every PMOS that meets GATE or VOUT onto VOUT, pulls the gate to VOUT, parts the local rail of the gate's pull-ups from VIN, turns the output discharge off and opens the feet of both dividers. All of it is powered from VOUT while VIN is absent, so an output held by a backup supply is let go of while VIN is raised from 0 V. When VIN falls from regulation to 1.0 V with EN tied to VIN and the bias and VREF present, the backup holding the output supplies more than 10 uA, for milliseconds at ss_cold and some hundreds of microseconds at tt and ff_cold (runs on the whole extracted macro outside the project's benches). At 1.0 V neither the EA, which has no headroom for its PMOS pair, nor the enable block, whose hold is not set, drives EAOUT, so EAOUT keeps its regulating value on Cs and M6 stays on, drawing from GATE, which the reverse switch ties to VOUT.

| Parameter | Condition | Bench | Worst | Limit |
|---|---|---|---|---|
| Reverse current | VOUT held at 1.2 V, VIN raised from 0 to 1.0 V in 0.1 V steps, EN low and tied to VIN, bias and VREF present and absent; a supply falling from regulation to 1.0 V with EN tied to VIN is not covered, and gives more than 10 uA (above) | `reverse` | 0.98 uA (ff_hot, schematic) | own row, at most 10 uA |
| Handover | VOUT held by 1.2 V behind 10 ohm at 50 uA, VIN 0 to 3.3 V in 10 us, 50 us, back to 0 in 10 us, EN tied to VIN | `handover` | 1.1980 to 1.2034 V (schematic) | own row, 1.14 to 1.26 V |

**READY as a power-good.** READY is high once the soft-start has ended and the output is above the rising threshold of `ldo_ready`, which compares a divider of its own (6/13 of the output) with VREF. Both thresholds are therefore fractions of VREF, and the end of the soft-start is judged by SS against VREF too, so READY reports the output only while VREF is at 0.5 V. While VREF is absent or still rising, READY can be high with the output near 0 V, as in the VREF-late column of the start-up table under Beyond the specification. When the output falls below the falling threshold, a deglitch timed by the bias current (a 0.125 uA copy into 1.54 pF) delays READY's fall, so that the undershoot of a load step does not take READY low. EN falling still takes READY low at once.

| Parameter | Condition | Bench | Worst | Limit |
|---|---|---|---|---|
| Output at READY's fall and rise | output pulled through 10 ohm to 70 % and back, 200 us each way, over the settled output | `ready_output` | 89.07 to 90.78 % (schematic) | own row, 85 to 95 % |
| Rising threshold, block alone | 20 mismatch samples at every corner | `ready_threshold` of `ldo_ready` | 89.88 to 91.59 % | block row, 88.5 to 93 % |
| Deglitch, block alone | 1.5 to 2.5 uA of bias, every corner | `ready_block` of `ldo_ready` | 4.57 to 9.89 us | block row, 3 to 12 us |
| READY while shorted | 1 ohm from 10 us before EN rises to 50 us after, and from 20 us after a short in regulation at 5 mA | `ready_short` | 0.69 % of VIN (ss_hot, 2.7 V, schematic) | own row, at most 10 % |
| READY after a short in regulation | 1 ohm at 5 mA, to READY below half of VIN | `ready_short` | 6.90 us (ss_hot, 2.7 V, schematic) | own row, at most 20 us |
| READY through the load step | 50 uA to 5 mA and back in 1 us | `load_step` | 99.95 % of VIN, lowest (ss_hot, extracted) | own row, at least 50 % |
| READY after EN | EN rising, supply, VREF and bias settled | `wakeup` | 21.6 us (ss_hot, 3.6 V, extracted) | own row, at most 30 us |
| READY fall after EN | EN falling | `shutdown` | 0.95 us (ss_hot, 2.7 V, extracted) | own row, at most 1 us |

The fall is read after the deglitch, while the pull is still taking the output down at about 1.8 mV/us. The block figures come from `signoff run signoff/ldo_ready.toml` on the extracted block. The figures marked schematic come from scratch runs of `signoff sim signoff/ldo.toml BENCH --schematic` at the five corners (for `ready_short` at ss_hot, ff_cold and tt), and those marked extracted from the part of the CI run at commit 93dc28e that had finished, on the extracted leaves. That CI run had not finished when this section was written.

## Beyond the specification

These figures come from the extracted core. The line-step and start-up tables are taken from the CI run with every block drawn. The other figures come from runs that CI does not make, made with only the EA, the gain stage and the divider drawn (the other blocks as schematics with estimated wire loads), and not made again once every block was drawn.

**Minimum load.** The loop stays stable down to zero load, but the margin falls below 45 degrees somewhere between 10 and 25 uA. `make minload` runs `loop` at the five corners and the twelve crossings of the ranges. The worst margins are 33.9 deg at no load, 39.5 deg at 10 uA and 46.0 deg at 25 uA (ff transistors with worst-case passives at 125 C and 2.7 V, and ss_hot). We state 50 uA as the minimum load. Below it the output still regulates, with less damping. The model reads 0.03 to 1.5 deg below these figures (`make records`, notes on the runs outside CI).

**Load steps with 100 ns edges** (`signoff sim signoff/ldo.toml load_step_fast` on the extracted core, 50 uA to 5 mA and back):

| Corner | Undershoot | Settling to 1 % | Overshoot on release |
|---|---|---|---|
| tt | 333 mV | 2.28 us | 302 mV |
| ss_hot | 439 mV | 3.28 us | 381 mV |
| ss_cold | 290 mV | 2.25 us | 271 mV |
| ff_cold | 266 mV | 1.69 us | 253 mV |
| ff_hot | 410 mV | 2.50 us | 363 mV |

A load released in 100 ns lifts the output to 1.58 V for a moment at ss_hot. A domain that cannot take that needs a slower load edge or more capacitance. With 1 us edges the release lifts it by 138 mV at most (electrical characteristics above).

**Line step** (`line_step` in the CI run, own row `line_transient`, VIN 2.7 to 3.6 V in 1 us and back). Each figure is the largest excursion of the output either way from its value settled before that edge, and the row allows 150 mV on every edge.

| Corner | 50 uA, rising / falling edge | 5 mA, rising / falling edge |
|---|---|---|
| tt | 64.3 / 72.6 mV | 51.0 / 57.8 mV |
| ss_hot | 94.1 / 94.7 mV | 64.0 / 72.6 mV |
| ss_cold | 53.4 / 61.0 mV | 40.4 / 48.2 mV |
| ff_cold | 48.8 / 57.2 mV | 41.7 / 47.2 mV |
| ff_hot | 79.0 / 88.4 mV | 65.6 / 71.9 mV |

The gain-stage load M7 follows the supply's slope through a biased slope detector (design note on the line transient), so the pull-up that the pass gate gets on a supply edge no longer depends on the resistor corner. Before it, the rising edge at 50 uA dipped the output by up to 272 mV (ss_cold). At the crossings of the ranges (`signoff sim sweeps/crossings.toml line_step`, before the current limit was added) no crossing was worse than the corners, 95.5 mV at most (fs_hot).

**PSRR at 5 mA** (`signoff sim signoff/ldo.toml psrr` on the extracted core, worst of 2.7 and 3.6 V):

| Corner | 1 kHz | 10 kHz | 100 kHz | 1 MHz |
|---|---|---|---|---|
| tt | 92.8 dB | 76.2 dB | 42.0 dB | 6.5 dB |
| ss_hot | 88.7 dB | 71.0 dB | 36.0 dB | 5.0 dB |
| ss_cold | 93.7 dB | 75.6 dB | 42.8 dB | 8.4 dB |
| ff_cold | 94.9 dB | 80.7 dB | 47.0 dB | 7.8 dB |
| ff_hot | 88.0 dB | 74.0 dB | 39.8 dB | 4.5 dB |

The slope detector of the gain stage makes the pass gate follow the supply's ripple as well as its edges, which lifts the rejection at 10 and 100 kHz by 2 to 20 dB against the lagging load gate before it. Near 1 MHz the output follows the supply almost fully, so a supply with fast edges should be filtered before VIN.

**Start-up in every bias order** (`startup` and `startup_nobias` in the CI run, 10 us ramp to 3.3 V, EN tied to VIN). Each figure is the peak output, worst of 50 uA and 5 mA.

| Corner | VREF and IBIAS present | both ramp with VIN | VREF 15 us late | IBIAS 15 us late | no IBIAS |
|---|---|---|---|---|---|
| tt | 1.201 V | 1.201 V | 1.252 V | 1.201 V | 0.066 V |
| ss_hot | 1.201 V | 1.201 V | 1.207 V | 1.201 V | 0.068 V |
| ss_cold | 1.201 V | 1.201 V | 1.212 V | 1.201 V | 0.066 V |
| ff_cold | 1.201 V | 1.201 V | 1.288 V | 1.201 V | 0.058 V |
| ff_hot | 1.200 V | 1.200 V | 1.311 V | 1.200 V | 0.055 V |

With EN tied to VIN the wake-up delay holds the pass gate at VIN until the supply has passed the on threshold and the delay has run out, and the soft-start then follows the lower of SS and VREF, so the output does not overshoot while VREF and the bias are present. When VREF arrives 15 us late, the soft-start has already ended and the loop takes VREF's own 1 us edge, which gives the peaks of that column. That column is also a case where READY says nothing of the output: it rises before VREF arrives, with the output still near 0 V. Without bias current the hold never lets go.

**Output spread from mismatch** (`make mismatch`, 300 samples at every corner and both supply ends, at 50 uA and 5 mA, run before the slope detector, the EN filter and the current limit and not run again since): 1.1858 to 1.2142 V, with a sigma of 5.08 to 5.16 mV. Three sigma is 15.5 mV, against the 36 mV that the ±3 % limit allows.

**Area.** The macro is 758.3 um by 546.7 um (0.415 mm2), and its blocks take 256 831 um2 as LVS counts their devices: the output capacitor 154 326 um2, the enable block 37 116 um2, the error amplifier 32 390 um2, the pass device with Cc1 and Rz 15 923 um2, the gain stage 9 113 um2, the divider with Cf2 6 195 um2, the current limit 1 586 um2 and the bias cell 182 um2 (CI runs of their own configurations). The rest is the routing channel and the space that the row heights leave.

## Curves

All curves are at tt on the extracted core with every block drawn. They are made by `make datasheet` (`doc/plots.py`) from the benches named under each plot, run once more after the CI run at commit 14b2ee1, except the model's margin, which `make records` makes from the model and which was last made before the slope detector, the EN filter and the current limit, with only the EA, the gain stage and the divider drawn.

| | |
|---|---|
| ![loop gain](plots/loop_gain.png) | ![PSRR](plots/psrr.png) |
| ![load step](plots/load_step.png) | ![load step, 100 ns](plots/load_step_fast.png) |
| ![line step](plots/line_step.png) | ![start-up](plots/startup.png) |
| ![noise](plots/noise.png) | ![model margin](plots/model_margin.png) |
| ![wake-up](plots/wakeup.png) | ![shutdown and wake-up](plots/mode_timing.png) |
| ![current limit](plots/current_limit.png) | |

The macro (`make plots`):

![ldo](layout_ldo.png)

## How far the model is trusted

The loop model takes its parameters from simulations of the blocks at each corner and is compared with the transistors in every sign-off run (design note on the loop model). Its static output agrees within 20 microvolts (tt). Its margins agree within 3.3 degrees at 50 uA and 5 mA and read low, and its crossover within 3.5 %. Its PSRR at 10 kHz and 5 mA reads 1.9 to 8.2 dB low. Its noise at 100 kHz reads 1.5 to 2.9 % high (85 to 144 nV/rtHz). The enable block and the current limit are not in the model. In regulation the enable block moves the transistors' margins by 0.06 degrees at most, and the limit by 0.23 degrees at most (design note on the current limit). The model is used for the records too long for CI (`make records`): output over the whole input and load range, PSRR from 100 Hz to 10 MHz, and the margin from no load to 5 mA (notes on the runs outside CI).
