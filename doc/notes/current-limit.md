# Current limit

Without a limit a 1 ohm short of the output drew 67 to 224 mA (finding DR18 of the review of the drawn core). The limit is `ip/ldo_limit.spice`, placed in `ldo_open` as XLIM. It stays a schematic, and the estimated loads of its wires (the sense drain ISENSE, 60 fF, and the extra run of EAOUT, 20 fF) are in `ldo_open`.

## How it works

- **Sense.** MS is one 0.8 um finger at the pass gate and source, beside the 80 fingers of MP. Its drain ISENSE goes to VSS through MR. The narrow finger carries more current per width than the 10 um fingers of MP, so the ratio at 5 mA is 1:800 (ff_cold) to 1:900 (ss_hot) rather than the 1:1000 of the widths.
- **Threshold.** MB takes 1 uA from the bias line into the diode MRD, and MR mirrors it twelve times. The threshold is therefore 12 uA of sense current at 2 uA of bias, and it follows IBIAS (DR17).
- **Below the threshold.** MR is in triode and holds ISENSE near VSS, so MD and MPD are off and the loop does not see the limit.
- **Above the threshold.** MD takes the excess of the sense current over MR, and MPD sinks four times that from EAOUT. Once about 3 uA of excess outruns the EA's 12 uA tail, EAOUT falls, M6 lets go and M7 lifts the pass gate.

The limit's loop closes through EAOUT and the gain stage, so its dominant pole is the one of the main loop (Cs at EAOUT and Cc1 at the gate) and it needs no compensation of its own. On release of a short the output rises at the slope that Cc1 allows, because the gate follows the output through Cc1, and the EA takes over with the output at 1.28 V or less.

The standing current is the sense current plus the 1 uA of MB, about 6.9 uA at 5 mA. It is read on a bench of its own (`bench/limit_standing.sp`) with ammeters in the sense drain and in the supply of the limit, so that it holds on extracted blocks. One pass finger as the sense device would draw about 290 uA (DR24), and a ratio of 1:500 would take the whole 10 uA by itself.

## Figures

Extracted core (`ldo_ea`, `ldo_gain` and `ldo_divider` extracted, the limit and the other blocks as schematics), `signoff sim signoff/ldo.toml limit limit_step` at the five corners. Short current and recovery are given from 50 uA and from 5 mA, and the short current from 50 uA is the larger, because the 5 mA sink still draws about 0.7 mA at the shorted output. The step settling is read to within 1 % of the limited output.

| Corner | Short current, 2.7 / 3.6 V | Onset, 2.7 / 3.6 V | Standing current, 2.7 / 3.6 V | Recovery peak | Step settling |
|---|---|---|---|---|---|
| tt | 13.85 / 13.90 mA | 10.70 / 10.75 mA | 6.89 / 6.91 uA | 1.268 V | 1.04 us |
| ss_hot | 14.50 / 14.52 mA | 11.18 / 11.26 mA | 6.58 / 6.59 uA | 1.268 V | 1.07 us |
| ss_cold | 13.76 / 13.82 mA | 10.70 / 10.75 mA | 6.84 / 6.87 uA | 1.259 V | 1.42 us |
| ff_cold | 13.19 / 13.27 mA | 10.18 / 10.21 mA | 7.25 / 7.29 uA | 1.266 V | 1.47 us |
| ff_hot | 14.03 / 14.07 mA | 10.72 / 10.79 mA | 6.90 / 6.92 uA | 1.276 V | 1.03 us |

| Row | Worst | Limit |
|---|---|---|
| `short_current` | 14.52 mA (ss_hot, 3.6 V) | at most 20 mA |
| `limit_onset` | 10.18 mA (ff_cold, 2.7 V) | at least 7.5 mA |
| `limit_standing_current` | 7.29 uA (ff_cold, 3.6 V) | at most 10 uA |
| `short_recovery_peak` | 1.276 V (ff_hot, 3.6 V, 5 mA) | at most 1.4 V |
| `limit_step_settling` | 1.47 us (ff_cold) | at most 10 us |

In the step from 5 to 30 mA the output falls to 0.52 to 0.56 V, where the 40 ohm load takes the limited 13.0 to 13.9 mA, It dips 5 to 8 mV below that value at the end of the edge and then rises to it without overshoot within about 2 us. In the short the current peaks at 33 to 51 mA (tt, ss_hot and ff_cold looked at) for about 0.3 us while the output capacitor discharges and the EA output swings, and then holds at the figures above.

**Cost in regulation.** The sense device adds its gate to GATE and MPD its drain to EAOUT. Against runs of the unmodified core (`loop` at the five corners, `iq` at tt), the worst margin of each corner falls by 0.20 to 0.23 deg (51.93 to 51.71 deg at ff_hot, outer loop, 50 uA), and the ground current at tt rises from 78.59 to 85.50 uA at 5 mA (from 78.56 to 79.71 uA at 50 uA). The worst ground current is 111.1 uA (ff_hot, 5 mA), against 120 uA. `undershoot` (153.7 mV, ss_hot), `load_settling` (3.43 us), `startup_peak` (1.332 V, ff_hot), `wakeup_settling` (18.9 us), `fast_ramp_peak` (1.2008 V) and `dip_recovery_peak` (1.326 V) are within a few tenths of a percent of the last sign-off run of the core without the limit. With the limit in place `vout_accuracy` spans 1.1910 to 1.2082 V over its 200 runs, `psrr` is 61.8 dB at worst (ss_cold, 3.6 V) and the model agrees with the transistors to 0.0025 mV (ss_hot; ff_hot not run).

## Bias range

The threshold is a copy of the bias current, so the onset and the limited current scale with IBIAS. `make bias_range` runs `limit` and `limit_step` at 1.5 and 2.5 uA of bias at the five corners on the extracted core, and every row of the limit is met at both ends.

| Row | 1.5 uA, worst | 2.5 uA, worst | Limit |
|---|---|---|---|
| `short_current` | 10.95 mA (ss_hot, 3.6 V) | 18.15 mA (ss_hot, 2.7 V) | at most 20 mA |
| `limit_onset` | 7.63 mA (ff_cold, 2.7 V) | 12.73 mA (ff_cold, 2.7 V) | at least 7.5 mA |
| `limit_standing_current` | 7.03 uA (ff_cold, 3.6 V) | 7.54 uA (ff_cold, 3.6 V) | at most 10 uA |
| `short_recovery_peak` | 1.280 V (ff_hot, 3.6 V) | 1.269 V (ff_hot, 3.6 V) | at most 1.4 V |
| `limit_step_settling` | 1.77 us (ss_cold) | 1.09 us (ss_hot) | at most 10 us |

The onset at 1.5 uA keeps only 0.13 mA of room at ff_cold, while the short current at 2.5 uA keeps 1.85 mA. By estimate, a threshold of 13 units in MR with six units in MPD would raise the onset by about 8 % and leave the short current at 2.5 uA where it is, because a larger gain in MPD needs less excess to outrun the tail. It was not simulated, because it changes the load on EAOUT and every row of the loop would have to be run again.

## Planted fault

`tests/faults/sense_device_doubled.patch` gives MS two fingers, in the schematic and in the layout of `ldo_pass`, so that LVS still matches. In a run of `limit` at ff_cold on a copy with the patch and `ldo_pass` drawn, the output was already 2 % low at 5 mA, `limit_onset` read 5.09 mA and `limit_standing_current` 13.3 uA, so `limit_onset` fails.

## Failures on the way

- **Standing current not read.** The first run of `limit` at the five corners read the currents of MS and MB from saved device vectors in the third transient of the deck, after a `reset`. The measure gave exactly 0 there, and signoff refused every figure of those runs. The ramp now runs first, before any `reset`, and the figures of the other rows were unchanged (tt: 10.70 mA onset, 13.90 mA short, 1.268 V peak, before and after).

## Caveats

- MS is a single small device (0.8 by 0.5 um), so its mismatch against MP moves the onset more than the corners do. No mismatch samples were run on the limit's rows.
- The drain of MS sits near VSS while the drain of MP is at VOUT. The ratio therefore depends on the output voltage through channel-length modulation, which the figures above include.
- The limit is soft. At tt the load current rises from 10.7 mA at the onset to about 13.8 mA as the output falls to 0.3 V, through the finite gain of the limit's loop and the drain voltage of MP growing against that of MS.
