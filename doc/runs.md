# Runs outside CI

These runs are made with the make targets named below, and write to `build/`. By default they take every block as its extracted netlist (capacitance only). The benches that break the loop (`loop`, `inner_step`) add the estimated wire loads between blocks of `ldo_open`, and the others join the blocks with plain nodes. EN is tied to VIN in every bench below. With `VIEW=--schematic` every block is its schematic. CI runs the five corners of the specification on the extracted core, and four rows on the extracted macro.

The crossings, the mismatch run, the minimum load and the model records below were made before the slope detector of the gain stage, the EN filter and the current limit, with only the EA, the gain stage and the divider drawn, and were not run again after them. The bias range was run again with all three in place, before the other blocks were drawn, and its loop and limit benches once more with the bias cell, the limit and the capacitor array drawn (design note on those blocks).

## Protections

The reverse blocking, READY's output comparator and the off-state fixes added three runs outside CI, and none of them has been made on the final design yet:

- `make crossings` now includes `off_ramp`, so that `off_during_ramp` and `off_during_fast_ramp` are judged at the twelve crossings. With the final sizes only three crossings were run, on the schematic, in scratch runs (design note on the off-state ramp): at most 0.085 V on the 10 us ramp (sf_hot) and 0.094 V on the 1 us ramp (ss with bcs passives, hot).
- `make mismatch` runs `ready_output` at tt with 20 samples (`sweeps/ready_mismatch.toml`).
- `make bias_range` includes `wakeup`, for `ready_delay` at 1.5 uA.

## Crossings

`make crossings` runs the benches of the binding rows and of the first own rows (`function dc loop load_step psrr startup startup_nobias iq noise inner_step`) at the five corners and at the twelve crossings of `sweeps/crossings.toml`: ss transistors with best-case passives and ff transistors with worst-case passives at -40 and 125 C and 2.7 and 3.6 V, plus sf and fs at -40 and 125 C (2.7 V, typical passives). The benches of the power-down are not in it; they run at the five corners in CI. It took 14.0 min on 8 cores on the extracted core, while other runs shared the machine, and 7.1 min on the schematic (`make crossings VIEW=--schematic`). Every row is met on both, except the stretch row. The bench `line_step` joined the list later with its row `line_transient`. It was run at the crossings once, with `signoff sim sweeps/crossings.toml line_step` on the extracted core before the current limit was added, and gave at most 95.5 mV there (fs_hot), no worse than the corners (96.6 mV at ss_hot in that run, 97.4 mV in the CI run with the limit; design note on the line transient). The table below predates the slope detector, the EN filter and the current limit, and `make crossings` was not run again after them.

| Row | Limit | Schematic, worst | Extracted, worst |
|---|---|---|---|
| regulates | 1.164 to 1.236 V | 1.2001 V (ffw_hot_hi) | 1.2001 V (ffw_hot_hi) |
| vout_accuracy, 20 samples, five corners | 1.164 to 1.236 V | 1.1889 V (ff_hot, 3.6 V) | 1.1910 V (ff_cold, 3.6 V) |
| phase_margin | at least 45 deg | 52.96 deg (ffw_cold_lo, every loop, 5 mA) | 51.93 deg (ff_hot, outer loop, 50 uA) |
| phase_margin_60 (stretch) | at least 60 deg | 52.96 deg, missed | 51.93 deg, missed |
| doublet_above_crossover | at least 1 | 1.761 (ffw_cold_lo, 5 mA) | 1.766 (ffw_cold_lo, 5 mA) |
| undershoot | at most 200 mV | 149.5 mV (ss_hot) | 153.3 mV (ss_hot) |
| load_settling | at most 5 us | 3.44 us (ss_hot) | 3.43 us (ss_hot) |
| psrr | at least 40 dB | 62.0 dB (ss_cold, 3.6 V) | 61.8 dB (ss_cold, 3.6 V) |
| startup_peak | at most 1.4 V | 1.321 V (ssb_hot_lo) | 1.341 V (ssb_hot_lo) |
| startup_settling | at most 1 % | 0.0012 % (ssb_hot_lo) | 0.0002 % (ss_cold) |
| startup_no_bias | at most 1.4 V | 0.072 V (sf_hot) | 0.072 V (sf_hot) |
| ground_current | at most 120 uA | 78.6 uA (tt) | 78.6 uA (tt) |
| noise | at most 200 nV/rtHz | 140.4 nV/rtHz (ss_hot) | 140.2 nV/rtHz (ss_hot) |
| inner_loop_overshoot | at most 25 % | 3.3 % (ffw_hot_hi) | 3.2 % (ffw_hot_hi) |

The `dc` bench carries its mismatch samples at the five corners only, so `vout_accuracy` is the same as in CI.

## Mismatch

`make mismatch` runs `dc` with 300 samples at each of the five corners and both supply ends (3000 samples, at 50 uA and 5 mA each). It took 9.0 min on the extracted core.

| Corner | Supply | Extracted, range | sigma |
|---|---|---|---|
| tt | 2.7 V | 1.1858 to 1.2138 V | 5.13 mV |
| tt | 3.6 V | 1.1858 to 1.2140 V | 5.16 mV |
| ss_hot | 2.7 V | 1.1858 to 1.2141 V | 5.12 mV |
| ss_hot | 3.6 V | 1.1858 to 1.2142 V | 5.14 mV |
| ss_cold | 2.7 V | 1.1859 to 1.2135 V | 5.08 mV |
| ss_cold | 3.6 V | 1.1858 to 1.2137 V | 5.13 mV |
| ff_cold | 2.7 V | 1.1859 to 1.2135 V | 5.09 mV |
| ff_cold | 3.6 V | 1.1858 to 1.2137 V | 5.14 mV |
| ff_hot | 2.7 V | 1.1858 to 1.2141 V | 5.12 mV |
| ff_hot | 3.6 V | 1.1858 to 1.2142 V | 5.14 mV |

Every sample lies within 1.164 to 1.236 V. Three sigma is 15.5 mV at most, against 36 mV of the `vout_accuracy` row. The run folders hold all 6000 figures (3000 samples at two loads); the row line that signoff prints counts 5984 values, which was not looked into further. The schematic was not run again for this table; its last run, before the M4/M5 change of the mirror, the soft-start input and the power-down, gave 1.1832 to 1.2140 V with a sigma of 5.16 to 5.29 mV. The extracted core splits every finger into its own device, each with its own mismatch draw, so the two sets differ by their draws as well.

## Minimum load

`make minload` runs `loop` at 0, 10 and 25 uA, below the specified 50 uA, at the five corners and the crossings (`sweeps/minload.toml`, `--at light=1`). It took 54 s. The table gives the outer-loop and every-loop margins in degrees on the extracted core.

| Corner | 0 uA | 10 uA | 25 uA |
|---|---|---|---|
| tt | 37.1 / 43.2 | 42.7 / 48.4 | 49.0 / 53.5 |
| ss_hot | 34.0 / 40.2 | 39.6 / 46.0 | 46.0 / 51.9 |
| ss_cold | 36.9 / 41.5 | 45.0 / 48.0 | 53.3 / 53.3 |
| ff_cold | 41.7 / 47.5 | 46.3 / 51.4 | 51.6 / 55.2 |
| ff_hot | 40.2 / 47.5 | 43.3 / 50.6 | 47.1 / 54.3 |
| ffw_cold_lo | 37.1 / 41.2 | 45.2 / 47.6 | 53.5 / 52.8 |
| ffw_cold_hi | 37.2 / 41.6 | 45.3 / 48.0 | 53.7 / 53.2 |
| ffw_hot_lo | 33.9 / 39.8 | 39.5 / 45.5 | 46.0 / 51.4 |
| ffw_hot_hi | 34.1 / 40.1 | 39.7 / 45.8 | 46.1 / 51.7 |
| ssb_cold_lo | 41.5 / 47.4 | 46.0 / 51.3 | 51.3 / 55.3 |
| ssb_cold_hi | 41.6 / 47.8 | 46.2 / 51.7 | 51.4 / 55.7 |
| ssb_hot_lo | 40.5 / 48.2 | 43.5 / 51.3 | 47.3 / 54.9 |
| ssb_hot_hi | 40.6 / 48.4 | 43.6 / 51.5 | 47.4 / 55.1 |
| sf_cold | 39.3 / 44.1 | 45.6 / 49.2 | 52.6 / 53.9 |
| sf_hot | 36.9 / 43.4 | 41.3 / 47.9 | 46.4 / 52.7 |
| fs_cold | 38.7 / 43.8 | 45.0 / 49.0 | 52.0 / 53.8 |
| fs_hot | 36.5 / 43.2 | 40.8 / 47.7 | 46.0 / 52.6 |

The loop stays stable down to zero load, with 33.9 deg at worst (ffw_hot_lo, outer loop). The schematic was not run again. No bleeder was added. A 25 uA bleeder would fit inside the 120 uA ground-current limit, but it would add a third to the quiescent current of an always-on domain at every load.

## Loop model records

`make records` runs the command bench `records` of `sweeps/records.toml` at the five corners. Like the `model` bench of CI, it simulates the blocks on the extracted core and builds the loop model from them, and then runs the records that are too long for CI. Then `model/plot_records.py` writes `doc/plots/model_psrr.png`, `doc/plots/model_margin.png` and the summary in `build/records/summary.txt`. It took 104 s. Every figure below comes from the model, which does not hold the enable block (it adds nothing to the loop in regulation).

| Corner | Output, 2.7 to 3.6 V, 50 uA to 5 mA | Line, worst load | Load, worst supply | Margin at 0 / 10 / 25 / 50 uA | Margin, 0 to 5 mA |
|---|---|---|---|---|---|
| tt | 1.20004 to 1.20007 V | 0.024 mV | 0.015 mV | 36.2 / 41.8 / 48.2 / 55.7 deg | 36.2 deg |
| ss_hot | 1.20004 to 1.20008 V | 0.026 mV | 0.022 mV | 33.3 / 39.0 / 45.5 / 53.1 deg | 33.3 deg |
| ss_cold | 1.20002 to 1.20005 V | 0.021 mV | 0.011 mV | 35.4 / 43.6 / 52.0 / 56.8 deg | 35.4 deg |
| ff_cold | 1.20003 to 1.20007 V | 0.024 mV | 0.013 mV | 40.6 / 45.3 / 50.7 / 57.1 deg | 40.6 deg |
| ff_hot | 1.20005 to 1.20009 V | 0.029 mV | 0.026 mV | 39.9 / 43.0 / 46.8 / 51.8 deg | 39.9 deg |

The margins are the worse of the outer loop and every loop. The model's static output has no mismatch, so the spread of the output comes from the mismatch runs above. Below 50 uA the model reads 0.03 to 1.5 deg below `make minload` (most at ss_cold), and from 50 uA to 5 mA the margin stays above its value at no load.

PSRR of the model at 5 mA, in dB:

| Corner | 1 kHz | 10 kHz | 100 kHz | 1 MHz |
|---|---|---|---|---|
| tt | 87.8 | 66.5 | 30.3 | 6.9 |
| ss_hot | 85.6 | 65.3 | 31.7 | 10.1 |
| ss_cold | 87.3 | 62.7 | 24.4 | 2.2 |
| ff_cold | 87.8 | 67.8 | 32.2 | 5.7 |
| ff_hot | 86.6 | 67.9 | 43.7 | 16.3 |

The model reads 5.0 dB below to 0.8 dB above the `psrr` bench at 10 kHz (design note on the loop model), and well above it at 100 kHz and 1 MHz at the hot corners, so the `psrr` bench gives the datasheet's figures.

The spread of Rf2 Cf2 from 0.54 to 1.60 of each corner's own value, the rest held, moves the worst margin at tt and 50 uA to 50.8, 55.7 and 55.8 deg, with p_f at 9.7, 5.0 and 2.8 times the crossover. On top of the slow corner's own passives the factor 1.60 goes past the real spread and puts p_f at 0.89 of the crossover at ss_cold and 5 mA. The real spread is covered by the corners and `make crossings`.

## Bias range

`make bias_range` runs `loop`, `load_step`, `startup`, `limit` and `limit_step` at 1.5 and 2.5 uA of bias current at the five corners, on the extracted core, with EN tied to VIN. With the slope detector, the EN filter and the current limit in place it took 16.0 min with `JOBS=6` on 8 cores, while another single bench ran beside it. Every binding row and every row of the limit is met at both ends. The worst of each row over the ten runs, from the row lines of `signoff sim`:

| Row | Worst | Where | Limit |
|---|---|---|---|
| `phase_margin` | 50.15 deg | ff_hot, 2.5 uA | at least 45 deg |
| `doublet_above_crossover` | 1.597 | ss_cold, 2.5 uA | at least 1 |
| `undershoot` | 169.99 mV | ss_hot, 1.5 uA | at most 200 mV |
| `load_settling` | 4.045 us | ss_hot, 1.5 uA | at most 5 us |
| `startup_peak` | 1.3318 V | ff_hot, 2.5 uA | at most 1.4 V |
| `startup_settling` | 0.067 % | ss_hot, 1.5 uA | at most 1 % |
| `short_current` | 18.15 mA | ss_hot, 2.5 uA, 2.7 V | at most 20 mA |
| `limit_onset` | 7.63 mA | ff_cold, 1.5 uA, 2.7 V | at least 7.5 mA |
| `limit_standing_current` | 7.54 uA | ff_cold, 2.5 uA, 3.6 V | at most 10 uA |
| `short_recovery_peak` | 1.280 V | ff_hot, 1.5 uA, 3.6 V | at most 1.4 V |
| `limit_step_settling` | 1.77 us | ss_cold, 1.5 uA | at most 10 us |

The start-up error at 30 us rose from 0.0039 % to 0.067 % at ss_hot and 1.5 uA against the run before these changes, still far inside its 1 % limit. The onset of the limit keeps only 0.13 mA of room at ff_cold and 1.5 uA, and no mismatch samples were run on it (design note on the current limit).

The wake-up was run at both ends before these changes, with `signoff sim signoff/ldo.toml wakeup --at ibias=1.5u,2.5u`: `wakeup_settling` 24.16 us and `ready_delay` 26.87 us at worst (ss_hot, 1.5 uA, 3.6 V), `wakeup_peak` 1.2010 V and `ready_error` 0.072 % at worst (ss_cold, 2.5 uA, 3.6 V). It was not run again.

**Miss found and mended earlier.** With a 5 pF soft-start capacitor, `startup_settling` was missed at ss_hot and 1.5 uA: 1.32 % at 30 us in order 2. With 4 pF the same runs gave 0.0039 % (design note on the power-down).

## Wire loads between blocks

`make wire_caps` extracts every leaf and the whole macro with `signoff extract` and compares, for each net that `ldo_open` loads, the capacitance that the extracted macro puts on that net with the sum of what the extracted leaves put on their ports of it (`measure/wire_caps.py`). The difference is the wiring between blocks, which the estimate in `ldo_open` stands for. GATE and VOUT are compared too, since their tracks in the channel are wiring between blocks.

A first comparison, on the macro before the last changes of the enable block, found five estimates low: IBIAS 52 fF against 40 fF, EAOUT 53 against 40, SS 45 against 30, HOLD_N 49 against 20, and the channel tracks of GATE (54 fF) and VOUT (240 fF), whose estimates had left `ldo_open` with the pass block and the capacitor array. Each was raised above its figure (IBIAS 60, EAOUT 60, GATE 60, VOUT 250, SS 50 and HOLD_N 50 fF). The comparison on the macro as it stands now, with the raised estimates:

| Net | Estimate (fF) | Extracted macro (fF) | Inside the leaves (fF) | Between blocks (fF) |
|---|---|---|---|---|
| IBIAS | 60 | 219 | 165 | 54 |
| FB | 20 | 73 | 65 | 9 |
| EAOUT | 60 | 201 | 160 | 41 |
| GATE | 60 | 260 | 208 | 52 |
| VOUT | 250 | 956 | 713 | 243 |
| SS | 50 | 108 | 70 | 38 |
| HOLD_N | 50 | 63 | 27 | 36 |
| EN | 20 | 29 | 10 | 19 |
| READY | 20 | 30 | 18 | 12 |
| ISENSE | 60 | 50 | 21 | 29 |

Every estimate is now at least the extracted wiring between blocks. Capacitance here is the total to every other net, so it also counts coupling between neighbouring tracks.
