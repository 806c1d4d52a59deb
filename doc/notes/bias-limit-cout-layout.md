# Drawn bias, current limit and output capacitor

The bias diode, the current limit and the output capacitor are drawn by `layout/ldo_bias.py`, `layout/ldo_limit.py` and `layout/ldo_cout.py` on the shared drawing module. Each block has its pins on the edge that faces the routing channel of the macro: the bottom edge for `ldo_bias` and `ldo_limit`, which sit above the channel, and the top edge for `ldo_cout`, which sits below it beside the pass device.

## Blocks

- `ldo_bias`: M1 is one PMOS PCell with two 8 um fingers. Its drain strip drops straight onto the gate bar below the active, and the sources rise to the VIN bus and the well tie above. The block is 12.2 um by 15.0 um.
- `ldo_limit`: MRD, MR, MD and MPD are all 2 um by 4 um fingers in one NMOS row, the same way up, with sources on the VSS bus and substrate tie below and gate bars above. MRD and MR share the NREF bar, and MD and MPD the ISENSE bar. The drains of MR and MD share one Metal2 bus through the middle of the row. MB sits at the left end in its own well, and its drain reaches the NREF bar on Metal2. The block is 99.2 um by 16.0 um, long and flat because the row of 18 fingers runs along the channel.
- `ldo_cout`: the 40 units form a 10 by 4 array at a 60.7 um pitch (3 um between MIMs). All bottom plates are one Metal5 sheet at VSS, and 20 um TopMetal1 straps across every gap join the top plates into one OUT mesh. Above the top row, OUT drops from TopMetal1 through a Metal5 island to Metal3, and VSS rises from the sheet on a Metal5 tab. The block is 605.2 um by 255.0 um, close to the height of the pass block.

| Block | Pin | Metal | Width |
|---|---|---|---|
| `ldo_bias` | VIN | Metal2 | 1.0 um |
| `ldo_bias` | IBIAS | Metal2 | 3.0 um |
| `ldo_limit` | VIN | Metal2 | 1.0 um |
| `ldo_limit` | PBIAS, ISENSE, EAOUT | Metal2 | 0.8 um |
| `ldo_limit` | VSS | Metal2 | 2.1 um |
| `ldo_cout` | OUT, VSS | Metal3 | 22 um |

The OUT and VSS pins of `ldo_cout` sit on 16 rows of 48 cuts of Via3 and of Via4 each, and the OUT pin on 120 TopVia1 cuts. `ldo_limit` has N+ at most 3.45 um from a substrate tie, and the other two blocks have no N+ outside a well.

## Block rows

Each block has its own configuration and one row on the block alone. The figures are of the extracted block at the five corners.

| Row | tt | ss_hot | ss_cold | ff_cold | ff_hot | Limit |
|---|---|---|---|---|---|---|
| `bias_diode_drop` | 0.829 V | 0.783 V | 0.935 V | 0.827 V | 0.677 V | 0.6 to 1.0 V |
| `limit_threshold` | 12.24 uA | 12.23 uA | 12.23 uA | 12.25 uA | 12.23 uA | 11.6 to 12.9 uA |
| `cout_capacitance` | 200.6 pF | 220.7 pF | 220.5 pF | 180.6 pF | 180.7 pF | 175 to 225 pF |

The schematic gives the same diode drop and threshold to the last digit shown. The drawn array adds 0.4 to 0.5 pF to the 180.1 to 220.2 pF of the schematic, from the TopMetal1 straps over the Metal5 sheet. The estimated output bus load (300 fF) has left `ldo_open` and the pass deck of the loop model, since the extraction now brings it.

The EA offset and gain-stage benches instantiate the drawn `ldo_bias` instead of their own copy of M1, and their configurations list it with its layout. Both pass in full (worst offset -3.64 mV at ff_hot against 6.5 mV, gain 50.25 dB at ss_hot and 48.25 dB at ff_hot in the light case).

## Regulator

We ran `loop`, `iq`, `load_step`, `dc`, `psrr`, `startup`, `limit`, `limit_step`, `wakeup` and `model` at the five corners with the three blocks drawn (`signoff sim signoff/ldo.toml BENCH`), so that the EA, the gain stage, the divider, the bias diode, the limit and the output capacitor are extracted and the pass device and the enable block are still schematics. The worst phase margin of each corner is below, against the same core with the three blocks as schematics and the estimated output bus load. Every corner loses 0.02 to 0.05 deg.

| Corner | Drawn | Schematics | Where |
|---|---|---|---|
| tt | 55.98 deg | 56.02 deg | outer loop, 50 uA |
| ss_hot | 53.25 deg | 53.28 deg | outer loop, 50 uA |
| ss_cold | 57.32 deg | 57.33 deg | whole loop, 50 uA |
| ff_cold | 57.50 deg | 57.55 deg | outer loop, 50 uA |
| ff_hot | 51.71 deg | 51.76 deg | outer loop, 50 uA |

The ground current at tt is 84.09 uA at 50 uA and 89.88 uA at 5 mA, the same to the last digit as with the three blocks as schematics. The other rows are met at every corner:

| Row | Worst | Limit |
|---|---|---|
| `doublet_above_crossover` | 1.99 (ss_cold) | at least 1 |
| `undershoot` | 152.6 mV (ss_hot) | at most 200 mV |
| `load_settling` | 3.42 us (ss_hot) | at most 5 us |
| `vout_accuracy` | 1.1861 V (ss_hot, 3.6 V, 20 samples) | 1.164 to 1.236 V |
| `psrr` | 70.97 dB (ss_hot, 3.6 V) | at least 40 dB |
| `startup_peak` | 1.317 V (ff_hot, 3.3 V) | at most 1.4 V |
| `short_current` | 14.52 mA (ss_hot, 3.6 V) | at most 20 mA |
| `limit_onset` | 10.17 mA (ff_cold, 2.7 V) | at least 7.5 mA |
| `short_recovery_peak` | 1.275 V (ff_hot, 3.6 V) | at most 1.4 V |
| `limit_step_settling` | 1.50 us (ss_cold) | at most 10 us |
| `wakeup_settling` | 17.49 us (ss_hot, 3.6 V) | at most 25 us |
| `wakeup_peak` | 1.2008 V (ss_cold, 3.6 V) | at most 1.26 V |
| `ready_error` | 0.054 % (ss_cold, 2.7 V) | at most 1 % |
| `ready_delay` | 19.63 us (ss_hot, 3.6 V) | at most 30 us |
| `model_agreement` | 0.020 mV (tt) | at most 3 mV |

`limit_standing_current` is not measured on the drawn limit, because `bench/limit.sp` reads it through device probes of XMB and the extracted devices are renumbered. The other rows of `limit` were taken from a copy of the deck without those probes.

At 1.5 and 2.5 uA of bias, at every corner, the worst margin is 50.11 deg (ff_hot, 2.5 uA), p_f over the crossover at least 1.597, the short current at most 18.15 mA and the limit onset at least 7.63 mA. The core gave the same figures before the three blocks were drawn.

## Failures and fixes

- The first `ldo_bias` failed NW.e1, because its well tie sat 0.5 um inside the NWell and a tie in thick oxide needs 0.62 um. The tie now starts 0.7 um inside.
- The first `ldo_cout` failed V3.b1 and V4.b1 with 1922 errors each. Its landings had 48 by 20 arrays at the 0.22 um minimum space, and an array of more than 3 by 3 cuts needs 0.29 um in one direction. The cut rows are now 0.29 um apart.
- The first `dc` run with the three blocks drawn had one output of 400 at 0.794 V (ss_cold, 2.7 V, sample 11, 5 mA). The operating point at 5 mA found no solution by gmin or source stepping, and the transient fallback stopped before the output had risen. Drawing the blocks changed the devices that the mismatch samples draw for, so this sample was new. The 5 mA point is now reached by a sweep of the load up from 50 uA, which gives 1.1865 to 1.2069 V for the 20 samples of that corner and 1.1861 to 1.2071 V over all 400 outputs.
