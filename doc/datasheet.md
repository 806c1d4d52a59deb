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
                                     +---------------------+  +-----+-----+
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
| IBIAS | input | 2 uA nominal, sunk from the pin. The loop, load-step and start-up rows are met from 1.5 to 2.5 uA (bias range below). The pin sits one Vsg of M1 below VIN: 1.76 V at worst (ss_cold, 2.7 V) and 2.92 V at most (ff_hot, 3.6 V), from the `dc` bench of the CI run. The sink must hold its current over that range. While no current flows, the pass device is held off. In shutdown the pin is pulled to VIN and the sink's current flows through the enable block, not through the core. |
| EN | input | VIN domain, driven by 1.2 V logic or by VIN. On at 1.0 V or more, off at 0.4 V or less, with at least 115 mV of hysteresis. An internal pull-down (six long NMOS in series) turns an open pin off. It draws at most 0.74 uA in each case of its row: EN at VIN, EN at 3.6 V with VIN at 2.7 V, and EN at 1.2 V with VIN at 0 V. Tie to VIN for an always-on regulator. |
| READY | output | VIN domain, push-pull (4 um PMOS, 2 um NMOS). High once the soft-start has ended, with the output within 0.06 % of its final value; low within 1 us after EN falls, and low throughout shutdown. |
| VOUT | output | 1.2 V, 50 uA to 5 mA. No external capacitor is needed, and none has been simulated. Pulled to VSS in shutdown. |

## Electrical characteristics

Each figure below comes from the extracted core, that is the `signoff run signoff/ldo.toml` of `.ci/run`. That run takes the error amplifier, the gain stage and the divider with Cf2 as their extracted netlists, which hold capacitance only. The bias cell, the pass device with Cc1 and Rz, the output capacitor and the enable block stay schematics, with the estimated wire loads between blocks. EN is tied to VIN in every row of this table. Min and max are taken over the five corners of the specification: tt (3.3 V, 27 C), ss_hot (2.7 V, 125 C), ss_cold (2.7 V, -40 C), ff_cold (3.6 V, -40 C) and ff_hot (2.7 V, 125 C). Where the bench sweeps them, they are also taken over loads, supplies and samples. Typ is the worst figure at tt. The bias current is 2 uA.

| Parameter | Conditions | Min | Typ | Max | Limit |
|---|---|---|---|---|---|
| Output voltage | 50 uA and 5 mA, no mismatch | 1.20002 V | 1.20006 V | 1.20007 V | 1.164 to 1.236 V |
| Output voltage with mismatch | 2.7 and 3.6 V, 50 uA and 5 mA, 20 samples | 1.1910 V | | 1.2082 V | 1.164 to 1.236 V |
| Phase margin | 50 uA to 5 mA, worst of the outer loop and every loop | 51.9 deg (ff_hot) | 56.3 deg | | at least 45 deg |
| Undershoot | 50 uA to 5 mA in 1 us | 80.4 mV | 106.1 mV | 153.3 mV (ss_hot) | at most 200 mV |
| Settling to 1 % | same step, from the start of the edge | 1.94 us | 2.48 us | 3.43 us (ss_hot) | at most 5 us |
| Overshoot on release | 5 mA to 50 uA in 1 us | 70.2 mV | 95.8 mV | 139.4 mV (ss_hot) | none, datasheet figure |
| PSRR at 10 kHz | 5 mA, 2.7 and 3.6 V | 71.0 dB (ss_hot) | 76.2 dB | 86.2 dB | at least 40 dB |
| Start-up peak | 10 us ramp to 3.3 V, four bias orders, 50 uA and 5 mA | 1.276 V | 1.296 V | 1.330 V (ff_hot) | at most 1.4 V |
| Start-up error at 30 us | first two orders | 0.0001 % | 0.0002 % | 0.0002 % | at most 1 % |
| Ground current | 50 uA and 5 mA, divider and EN pull-down included, tt only | | 81.5 uA | | at most 120 uA |
| Output noise at 100 kHz | 5 mA, estimate from .noise | 91.2 nV/rtHz | 120.1 nV/rtHz | 170.1 nV/rtHz (ss_hot) | stretch, at most 200 |
| Phase margin, stretch | as above | 51.9 deg | 56.3 deg | | stretch, at least 60 deg, missed |
| Model against transistors | static output, no mismatch | 0.00002 mV | 0.00008 mV | 0.0021 mV | at most 3 mV |
| Inner loop overshoot | EA input held, small load steps | 1.71 % | 2.29 % | 3.21 % | own row, at most 25 % |
| p_f over the crossover | every load | 1.94 (ss_cold) | 3.85 | 8.02 | own row, at least 1 |
| Output with no bias current | 10 us ramp to 3.3 V | 0.024 V | 0.038 V | 0.055 V | own row, at most 1.4 V |

The phase margin, p_f, inner-loop, start-up and no-bias rows take the worst figure at each corner, and min and max are then taken over the corners. The 60-degree stretch row is missed by 8.1 degrees. Three recorded attempts and the ground-current room show it is out of reach with this topology (design note on the 60-degree stretch row); Cf2 at 5 pF, which holds p_f over the bias range, cost about 1.4 degrees of it.

## Power-down and wake-up

The rows of the mode are the project's own, in `signoff/ldo.toml`. Every figure comes from the same CI run on the extracted core, at the five corners and at 2.7 and 3.6 V; the bench that makes each is named. Typ is the worst figure at tt. Timing is in the curves below.

| Parameter | Conditions | Bench | Min | Typ | Max | Limit |
|---|---|---|---|---|---|---|
| EN on threshold | EN rising slowly | `enable` | 0.600 V | 0.814 V | 0.919 V (ss_cold) | at most 1.0 V |
| EN off threshold | EN falling slowly | `enable` | 0.460 V (ff_hot) | 0.621 V | 0.782 V | at least 0.4 V |
| EN hysteresis | on less off | `enable` | 115.9 mV (ff_cold) | 125.5 mV | 159.5 mV | at least 50 mV |
| EN input current | EN at VIN; at 3.6 V with VIN at 2.7 V; at 1.2 V with VIN at 0 | `enable` | below 0.001 uA | 0.505 uA | 0.738 uA (ff_cold) | at most 1 uA |
| Shutdown current | 100 us after EN falls from 5 mA, beyond the sink's own current, sink held and cut | `shutdown` | 0.000007 uA (ss_cold) | 0.00037 uA | 0.082 uA (ff_hot) | at most 1 uA |
| Discharge time | EN falls at no load, output below 0.1 V | `shutdown` | 0.22 us | 0.51 us | 0.76 us (ss_hot) | at most 10 us |
| READY fall | after EN falls | `shutdown` | 0.18 us | 0.43 us | 0.63 us (ss_hot) | at most 1 us |
| Wake-up settling | EN rises, supply, VREF and bias settled, to within 1 %, 50 uA and 5 mA | `wakeup` | 13.8 us | 16.3 us | 18.9 us (ss_hot) | at most 25 us |
| Wake-up peak | same runs | `wakeup` | 1.20018 V | 1.20047 V | 1.20076 V (ss_cold) | at most 1.26 V |
| READY delay | after EN rises | `wakeup` | 15.5 us | 18.2 us | 21.0 us (ss_hot) | at most 30 us |
| Output error at READY | when READY rises | `wakeup` | 0.003 % | 0.029 % | 0.053 % (ss_cold) | at most 1 % |
| Mode change peak | EN low for 2 us at 5 mA; EN low 10 us into a wake-up, high 2 us later | `mode_change` | 1.20018 V | 1.20047 V | 1.20076 V (ss_cold) | at most 1.26 V |
| Output while off, 10 us ramp | EN low, VIN to 3.6 V | `off_ramp` | 0.034 V | 0.058 V | 0.093 V (ss_hot) | at most 0.1 V |
| Output while off, 1 us ramp | EN low, VIN to 3.6 V | `off_ramp` | 0.047 V | 0.066 V | 0.094 V (ss_hot) | at most 0.2 V |
| Output on a 1 us supply ramp | EN tied to VIN, to 2.7 and 3.6 V, 50 uA and 5 mA | `fast_ramp` | 1.20018 V | 1.20047 V | 1.20076 V (ss_cold) | at most 1.4 V |
| Output after a supply dip | from 3.3 or 3.6 V to 2.0 V for 20 us, 1 us edges, 50 uA and 5 mA | `supply_dip` | 1.252 V | 1.287 V | 1.326 V (ff_hot) | at most 1.4 V |

With EN tied to VIN the regulator wakes up by itself as the supply rises: the wake-up delay holds the pass gate at VIN for about 7 us (tt) after the supply passes the on threshold, and the soft-start then lifts the output from zero. On a 1 us supply ramp the output therefore never passes its regulated value.

In regulation the mode lowers the loop margin by at most 0.06 deg and adds 1.16 uA of ground current at tt, EN pull-down included (a copy without `ldo_enable`, run beside the product with `signoff sim signoff/ldo.toml loop iq` on the extracted core; design note on the power-down).

**What sets the shutdown current.** In shutdown the gate hold ties the pass gate to VIN and the discharge device holds VOUT near 0 V, so the 800 um pass device leaks from VIN through the output node to VSS. The datasheet bench `pass_leakage` (`signoff sim signoff/ldo.toml pass_leakage`, the pass device alone with its gate at VIN and its drain at 0 V, at 2.7 and 3.6 V) gives that leakage beside the shutdown current of the CI run:

| Corner | Shutdown current | Pass device leakage | Set by |
|---|---|---|---|
| tt | 0.08 to 0.37 nA | 0.05 to 0.33 nA | the pass device |
| ss_hot | 13.5 to 15.8 nA | 11.7 to 13.6 nA | the pass device |
| ss_cold | 7.0 to 8.0 pA | 0.03 to 0.30 pA | the rest of the circuit's leakage, not apportioned |
| ff_cold | 0.19 to 1.48 nA | 0.17 to 1.41 nA | the pass device |
| ff_hot | 64.7 to 81.5 nA | 61.2 to 76.7 nA | the pass device |

At 125 C the pass device's leakage is 86 to 95 % of the shutdown current. The rest of the shutdown current is not broken down further here.

## Bias range

IBIAS may lie anywhere from 1.5 to 2.5 uA. `make bias_range` runs `loop`, `load_step` and `startup` at both ends at the five corners on the extracted core (notes on the runs outside CI), and every binding row is met there:

| Row | 1.5 uA, worst | 2.5 uA, worst | Limit |
|---|---|---|---|
| Phase margin | 53.9 deg (ff_hot) | 50.3 deg (ff_hot) | at least 45 deg |
| p_f over the crossover | 2.515 (ss_cold) | 1.547 (ss_cold) | own row, at least 1; 1.2 aimed for |
| Undershoot, 50 uA to 5 mA in 1 us | 168.9 mV (ss_hot) | 142.0 mV (ss_hot) | at most 200 mV |
| Settling to 1 % | 4.04 us (ss_hot) | 3.04 us (ss_hot) | at most 5 us |
| Start-up peak, four orders | 1.317 V (ff_hot) | 1.331 V (ff_hot) | at most 1.4 V |
| Start-up error at 30 us | 0.0039 % (ss_hot) | 0.0002 % | at most 1 % |

A lower bias current slows the loop (crossover 547 kHz at ss_hot, 50 uA, 1.5 uA), so the load step is the row that tightens there; a higher one speeds it up towards the doublet, so the margin and p_f tighten. The wake-up was also run at both ends (`signoff sim signoff/ldo.toml wakeup --at ibias=1.5u,2.5u`, five corners): its settling takes 24.2 us at worst and READY 26.9 us (ss_hot, 1.5 uA, 3.6 V), against 25 and 30 us, since the soft-start and the wake-up delay run from copies of the bias current; the peak stays at 1.2010 V and the output error at READY at 0.072 %. The other rows of the power-down were run at 2 uA only.


## Beyond the specification

These figures come from the extracted core, in runs that CI does not make.

**Minimum load.** The loop stays stable down to zero load, but the margin falls below 45 degrees somewhere between 10 and 25 uA. `make minload` runs `loop` at the five corners and the twelve crossings of the ranges. The worst margins are 33.9 deg at no load, 39.5 deg at 10 uA and 46.0 deg at 25 uA (ff transistors with worst-case passives at 125 C and 2.7 V, and ss_hot). We state 50 uA as the minimum load. Below it the output still regulates, with less damping. The model reads 0.03 to 1.5 deg below these figures (`make records`, notes on the runs outside CI).

**Load steps with 100 ns edges** (`signoff sim signoff/ldo.toml load_step_fast`, 50 uA to 5 mA and back):

| Corner | Undershoot | Settling to 1 % | Overshoot on release |
|---|---|---|---|
| tt | 332 mV | 2.29 us | 301 mV |
| ss_hot | 437 mV | 3.28 us | 378 mV |
| ss_cold | 288 mV | 2.25 us | 268 mV |
| ff_cold | 266 mV | 1.70 us | 253 mV |
| ff_hot | 409 mV | 2.50 us | 361 mV |

A load released in 100 ns lifts the output to 1.58 V for a moment at ss_hot. A domain that cannot take that needs a slower load edge or more capacitance. With 1 us edges the release lifts it by 139 mV at most (electrical characteristics above).

**Line step** (`signoff sim signoff/ldo.toml line_step`, VIN 2.7 to 3.6 V in 1 us and back). Each figure is the largest excursion above and below the settled output over both edges.

| Corner | 50 uA, up / down | 5 mA, up / down |
|---|---|---|
| tt | 74 / 67 mV | 59 / 53 mV |
| ss_hot | 97 / 96 mV | 74 / 72 mV |
| ss_cold | 62 / 57 mV | 49 / 45 mV |
| ff_cold | 58 / 53 mV | 48 / 42 mV |
| ff_hot | 90 / 80 mV | 73 / 67 mV |

The own row `line_transient` judges each edge alone, the larger excursion either way from the output settled before that edge, and allows 150 mV. Its worst is 96.6 mV at ss_hot and 50 uA, where the output first rises early in the rising edge and dips just after it. The gain-stage load M7 follows the supply's slope through a biased slope detector (design note on the line transient), so the pull-up that the pass gate gets on a supply edge no longer depends on the resistor corner.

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
| tt | 1.200 V | 1.200 V | 1.296 V | 1.200 V | 0.038 V |
| ss_hot | 1.200 V | 1.200 V | 1.295 V | 1.200 V | 0.055 V |
| ss_cold | 1.201 V | 1.201 V | 1.276 V | 1.201 V | 0.027 V |
| ff_cold | 1.201 V | 1.201 V | 1.295 V | 1.201 V | 0.024 V |
| ff_hot | 1.200 V | 1.200 V | 1.330 V | 1.200 V | 0.046 V |

With EN tied to VIN the wake-up delay holds the pass gate at VIN until the supply has passed the on threshold and the delay has run out, and the soft-start then follows the lower of SS and VREF, so the output does not overshoot while VREF and the bias are present. When VREF arrives 15 us late, the soft-start has already ended and the loop takes VREF's own 1 us edge, which gives the peaks of that column. Without bias current the hold never lets go.

**Output spread from mismatch** (`make mismatch`, 300 samples at every corner and both supply ends, at 50 uA and 5 mA): 1.1858 to 1.2142 V, with a sigma of 5.08 to 5.16 mV. Three sigma is 15.5 mV, against the 36 mV that the ±3 % limit allows.

**Area.** The drawn core is 47 212 um2: the error amplifier 32 390 um2, the gain stage 9 113 um2 (with the 1.45 pF of its slope detector) and the divider with Cf2 5 709 um2 (CI runs of their own configurations). The pass device, Cc1 with Rz, the output capacitor, the bias cell and the enable block are not drawn. Their MIM plates alone take 0.147 mm2 (200 pF, 16 pF, and the enable block's 4 pF soft-start with 1.3 pF of timing and coupling capacitors, at 1.5 fF/um2).

## Curves

All curves are at tt on the extracted core. They are made by `make datasheet` (`doc/plots.py`) from the benches named under each plot, except the model's margin, which `make records` makes from the model.

| | |
|---|---|
| ![loop gain](plots/loop_gain.png) | ![PSRR](plots/psrr.png) |
| ![load step](plots/load_step.png) | ![load step, 100 ns](plots/load_step_fast.png) |
| ![line step](plots/line_step.png) | ![start-up](plots/startup.png) |
| ![noise](plots/noise.png) | ![model margin](plots/model_margin.png) |
| ![wake-up](plots/wakeup.png) | ![shutdown and wake-up](plots/mode_timing.png) |

The drawn core (`make plots`):

![ldo_ea](layout_ldo_ea.png) ![ldo_gain](layout_ldo_gain.png) ![ldo_divider](layout_ldo_divider.png)

## How far the model is trusted

The loop model takes its parameters from simulations of the blocks at each corner and is compared with the transistors in every sign-off run (design note on the loop model). Its static output agrees within a few microvolts. Its margins agree within 3.3 degrees at 50 uA and 5 mA and read low, and its crossover within 3.5 %. Its PSRR at 10 kHz and 5 mA reads 1.9 to 8.2 dB low. Its noise at 100 kHz reads 1.5 to 2.9 % high (85 to 144 nV/rtHz). The enable block is not in the model, and in regulation it moves the transistors' margins by 0.06 degrees at most. The model is used for the records too long for CI (`make records`): output over the whole input and load range, PSRR from 100 Hz to 10 MHz, and the margin from no load to 5 mA (notes on the runs outside CI).
