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
                        |  |           | |  hold    | |  Rz      |  |
                        |  +-----------+ +----------+ +----------+  |
                        |      FB    +---------------------+        |
                        +------------+ ldo_divider         +--------+
                                     | Rf2 || Cf2, Rf1     |        |
                                     +---------------------+  +-----+-----+
                                                              | ldo_cout  |
                                                              | 200 pF    |
                                                              +-----------+
```

## Pins

| Pin | Direction | Condition |
|---|---|---|
| VIN | supply | 2.7 to 3.6 V |
| VSS | ground | |
| VREF | input | 0.5 V. It drives a PMOS gate and draws no DC current. Every figure is taken with a 10 kohm source, whose thermal noise (12.9 nV/rtHz) is part of the noise figure. |
| IBIAS | input | 2 uA, sunk from the pin. The pin sits one Vsg of M1 below VIN: 1.76 V at worst (ss_cold, 2.7 V) and 2.92 V at most (ff_hot, 3.6 V), from `signoff sim signoff/ldo.toml dc`. The sink must hold its current over that range. While no current flows, the pass device is held off. |
| VOUT | output | 1.2 V, 50 uA to 5 mA. No external capacitor is needed, and none has been simulated. |

## Electrical characteristics

Each figure below comes from the extracted core, that is the `signoff run signoff/ldo.toml` of `.ci/run`. That run takes the error amplifier, the gain stage and the divider with Cf2 as their extracted netlists, which hold capacitance only. The bias cell, the pass device with Cc1 and Rz, and the output capacitor stay schematics, with the estimated wire loads between blocks. Min and max are taken over the five corners of the specification: tt (3.3 V, 27 C), ss_hot (2.7 V, 125 C), ss_cold (2.7 V, -40 C), ff_cold (3.6 V, -40 C) and ff_hot (2.7 V, 125 C). Where the bench sweeps them, they are also taken over loads, supplies and samples. Typ is the worst figure at tt.

| Parameter | Conditions | Min | Typ | Max | Limit |
|---|---|---|---|---|---|
| Output voltage | 50 uA and 5 mA, no mismatch | 1.20002 V | 1.20006 V | 1.20007 V | 1.164 to 1.236 V |
| Output voltage with mismatch | 2.7 and 3.6 V, 50 uA and 5 mA, 20 samples | 1.1914 V | | 1.2114 V | 1.164 to 1.236 V |
| Phase margin | 50 uA to 5 mA, worst of the outer loop and every loop | 53.3 deg (ff_hot) | 57.95 deg | | at least 45 deg |
| Undershoot | 50 uA to 5 mA in 1 us | 78.1 mV | 103.2 mV | 149.4 mV (ss_hot) | at most 200 mV |
| Settling to 1 % | same step, from the start of the edge | 1.94 us | 2.48 us | 3.43 us (ss_hot) | at most 5 us |
| PSRR at 10 kHz | 5 mA, 2.7 and 3.6 V | 59.9 dB (ss_hot) | 64.9 dB | 68.7 dB | at least 40 dB |
| Start-up peak | 10 us ramp to 3.3 V, four bias orders, 50 uA and 5 mA | 1.277 V | 1.318 V | 1.351 V (ff_hot) | at most 1.4 V |
| Start-up error at 30 us | first two orders | 0 % | 0 % | 0 % | at most 1 % |
| Ground current | 50 uA and 5 mA, divider included, tt only | | 77.4 uA | | at most 120 uA |
| Output noise at 100 kHz | 5 mA, estimate from .noise | 79.6 nV/rtHz | 99.5 nV/rtHz | 130.4 nV/rtHz (ss_hot) | stretch, at most 200 |
| Phase margin, stretch | as above | 53.3 deg | 57.95 deg | | stretch, at least 60 deg, missed |
| Model against transistors | static output, no mismatch | 0.00002 mV | 0.00008 mV | 0.00014 mV | at most 3 mV |
| Inner loop overshoot | EA input held, small load steps | 1.74 % | 2.34 % | 3.27 % | own row, at most 25 % |
| p_f over the crossover | every load | 1.43 (ss_cold) | 3.06 | 6.64 | own row, at least 1 |
| Output with no bias current | 10 us ramp to 3.3 V | 0.504 V | 0.541 V | 0.615 V | own row, at most 1.4 V |

The phase margin, p_f, inner-loop and no-bias rows take the worst figure at each corner, and min and max are then taken over the corners. The 60-degree stretch row is missed by 6.7 degrees. Three recorded attempts and the ground-current room show it is out of reach with this topology (design note on the 60-degree stretch row).

## Beyond the specification

These figures come from the extracted core, in runs that CI does not make.

**Minimum load.** The loop stays stable down to zero load, but the margin falls below 45 degrees somewhere between 10 and 25 uA. `make minload` runs `loop` at the five corners and the twelve crossings of the ranges. The worst margins are 35.4 deg at no load, 41.2 deg at 10 uA and 47.7 deg at 25 uA (ss_hot and ff transistors with worst-case passives, hot). We state 50 uA as the minimum load. Below it the output still regulates, with less damping. The model gives the same figures within 0.5 deg (`make records`, notes on the runs outside CI).

**Load steps with 100 ns edges** (`signoff sim signoff/ldo.toml load_step_fast`, 50 uA to 5 mA and back):

| Corner | Undershoot | Settling to 1 % | Overshoot on release |
|---|---|---|---|
| tt | 327 mV | 2.29 us | 299 mV |
| ss_hot | 433 mV | 3.28 us | 376 mV |
| ss_cold | 284 mV | 2.26 us | 267 mV |
| ff_cold | 260 mV | 1.70 us | 251 mV |
| ff_hot | 403 mV | 2.50 us | 358 mV |

A load released in 100 ns lifts the output to 1.58 V for a moment at ss_hot. A domain that cannot take that needs a slower load edge or more capacitance.

**Line step** (`signoff sim signoff/ldo.toml line_step`, VIN 2.7 to 3.6 V in 1 us and back). Each figure is the largest excursion above and below the settled output over both edges.

| Corner | 50 uA, up / down | 5 mA, up / down |
|---|---|---|
| tt | 97 / 147 mV | 84 / 110 mV |
| ss_hot | 132 / 207 mV | 109 / 152 mV |
| ss_cold | 83 / 138 mV | 77 / 101 mV |
| ff_cold | 79 / 117 mV | 69 / 86 mV |
| ff_hot | 118 / 161 mV | 98 / 124 mV |

**PSRR at 5 mA** (`psrr` in the CI run, worst of 2.7 and 3.6 V):

| Corner | 1 kHz | 10 kHz | 100 kHz | 1 MHz |
|---|---|---|---|---|
| tt | 89.7 dB | 64.9 dB | 26.1 dB | 3.8 dB |
| ss_hot | 88.2 dB | 59.9 dB | 21.4 dB | 3.0 dB |
| ss_cold | 90.8 dB | 65.3 dB | 26.2 dB | 5.0 dB |
| ff_cold | 89.9 dB | 68.5 dB | 30.1 dB | 4.4 dB |
| ff_hot | 87.3 dB | 63.5 dB | 25.2 dB | 2.5 dB |

Near 1 MHz the output follows the supply almost fully, so a supply with fast edges should be filtered before VIN.

**Start-up in every bias order** (`startup` and `startup_nobias` in the CI run, 10 us ramp to 3.3 V). Each figure is the peak output, worst of 50 uA and 5 mA.

| Corner | VREF and IBIAS present | both ramp with VIN | VREF 15 us late | IBIAS 15 us late | no IBIAS |
|---|---|---|---|---|---|
| tt | 1.318 V | 1.200 V | 1.289 V | 1.286 V | 0.541 V |
| ss_hot | 1.315 V | 1.200 V | 1.302 V | 1.299 V | 0.615 V |
| ss_cold | 1.277 V | 1.200 V | 1.276 V | 1.275 V | 0.524 V |
| ff_cold | 1.327 V | 1.200 V | 1.284 V | 1.283 V | 0.504 V |
| ff_hot | 1.351 V | 1.200 V | 1.318 V | 1.314 V | 0.582 V |

**Output spread from mismatch** (`make mismatch`, 300 samples at every corner and both supply ends, at 50 uA and 5 mA): 1.1848 to 1.2178 V, with a sigma of 5.11 to 5.20 mV. Three sigma is 15.6 mV, against the 36 mV that the ±3 % limit allows.

**Area.** The drawn core is 40 880 um2: the error amplifier 32 062 um2, the gain stage 2 612 um2 and the divider with Cf2 6 206 um2 (CI run of their own configurations). The pass device, Cc1 with Rz and the output capacitor are not drawn. Their MIM plates alone take 0.144 mm2 (200 pF and 16 pF at 1.5 fF/um2).

## Curves

All curves are at tt on the extracted core. They are made by `make datasheet` (`doc/plots.py`) from the benches named under each plot, and the last two by `make records` from the model.

| | |
|---|---|
| ![loop gain](plots/loop_gain.png) | ![PSRR](plots/psrr.png) |
| ![load step](plots/load_step.png) | ![load step, 100 ns](plots/load_step_fast.png) |
| ![line step](plots/line_step.png) | ![start-up](plots/startup.png) |
| ![noise](plots/noise.png) | ![model margin](plots/model_margin.png) |

The drawn core (`make plots`):

![ldo_ea](layout_ldo_ea.png) ![ldo_gain](layout_ldo_gain.png) ![ldo_divider](layout_ldo_divider.png)

## How far the model is trusted

The loop model takes its parameters from simulations of the blocks at each corner and is compared with the transistors in every sign-off run (design note on the loop model). Its static output agrees to a fraction of a microvolt. Its margins agree within 1.1 degrees at 50 uA and 5 mA, and its crossover within 2 %. Its PSRR at 10 kHz reads 1.0 to 2.6 dB low. Its noise at 100 kHz reads 2.0 to 4.5 % high (81 to 136 nV/rtHz). The model is used for the records too long for CI (`make records`): output over the whole input and load range (1.20002 to 1.20010 V), PSRR from 100 Hz to 10 MHz, and the margin from no load to 5 mA.
