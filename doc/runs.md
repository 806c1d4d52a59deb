# Runs outside CI

These runs are made with the make targets named below, from a checkout of this commit, and write to `build/`. By default they take the drawn core (`ldo_ea`, `ldo_gain`, `ldo_divider`) as its extracted netlists, with `ldo_bias`, `ldo_pass` and `ldo_cout` as schematics and the wires between blocks as the estimated loads of `ldo_open`. With `VIEW=--schematic` every block is its schematic. CI runs the five corners of the specification on the extracted core.

## Crossings

`make crossings` runs every bench of `signoff/ldo.toml` at the five corners and at the twelve crossings of `sweeps/crossings.toml`: ss transistors with best-case passives and ff transistors with worst-case passives at -40 and 125 C and 2.7 and 3.6 V, plus sf and fs at -40 and 125 C (2.7 V, typical passives). It took 6.0 min on 8 cores on the extracted core and 1.6 min on the schematic (`make crossings VIEW=--schematic`). Every row is met on both, except the stretch row.

| Row | Limit | Schematic, worst | Extracted, worst |
|---|---|---|---|
| regulates | 1.164 to 1.236 V | 1.2001 V (ffw_hot_hi) | 1.2001 V (ffw_hot_hi) |
| vout_accuracy, 20 samples | 1.164 to 1.236 V | 1.2107 V (tt, 3.6 V) | 1.2115 V (ff_hot, 3.6 V) |
| phase_margin | at least 45 deg | 52.6 deg (ffw_cold_lo, every loop, 5 mA) | 53.3 deg (ff_hot, outer loop, 50 uA) |
| phase_margin_60 (stretch) | at least 60 deg | 52.6 deg, missed | 53.3 deg, missed |
| doublet_above_crossover | at least 1 | 1.274 (ffw_cold_lo, 5 mA) | 1.289 (ffw_cold_lo, 5 mA) |
| undershoot | at most 200 mV | 145.3 mV (ss_hot) | 149.4 mV (ss_hot) |
| load_settling | at most 5 us | 3.43 us (ss_hot) | 3.43 us (ss_hot) |
| psrr | at least 40 dB | 60.0 dB (ss_hot, 2.7 V) | 59.9 dB (ss_hot, 2.7 V) |
| startup_peak | at most 1.4 V | 1.336 V (ff_hot) | 1.351 V (ff_hot) |
| startup_settling | at most 1 % | 0 % | 0 % |
| startup_no_bias | at most 1.4 V | 0.645 V (sf_hot) | 0.639 V (sf_hot) |
| ground_current | at most 120 uA | 77.4 uA (tt) | 77.4 uA (tt) |
| noise | at most 200 nV/rtHz | 130.6 nV/rtHz (ss_hot) | 130.4 nV/rtHz (ss_hot) |
| inner_loop_overshoot | at most 25 % | 3.3 % (ffw_hot_hi) | 3.3 % (ffw_hot_hi) |

On the schematic with 100 fF added at EAOUT and at FB (`signoff sim sweeps/crossings.toml loop --at cextra=100f --schematic`), the worst margin is 54.9 deg (ffw_cold_lo, every loop, 5 mA) and 57.1 deg on the every-loop break at 50 uA. p_f over the crossover is at least 1.288, and the loop gain at 10 kHz at ss_hot is at least 59.9 dB.

## Mismatch

`make mismatch` runs `dc` with 300 samples at each of the five corners and both supply ends (3000 samples, at 50 uA and 5 mA each). It took 3.1 min on the extracted core and 1.9 min on the schematic.

| Corner | Supply | Schematic, range | sigma | Extracted, range | sigma |
|---|---|---|---|---|---|
| tt | 2.7 V | 1.1833 to 1.2138 V | 5.25 mV | 1.1849 to 1.2176 V | 5.17 mV |
| tt | 3.6 V | 1.1832 to 1.2140 V | 5.29 mV | 1.1849 to 1.2178 V | 5.20 mV |
| ss_hot | 2.7 V | 1.1834 to 1.2136 V | 5.27 mV | 1.1851 to 1.2176 V | 5.17 mV |
| ss_hot | 3.6 V | 1.1833 to 1.2137 V | 5.29 mV | 1.1851 to 1.2177 V | 5.19 mV |
| ss_cold | 2.7 V | 1.1836 to 1.2136 V | 5.16 mV | 1.1849 to 1.2173 V | 5.11 mV |
| ss_cold | 3.6 V | 1.1834 to 1.2138 V | 5.22 mV | 1.1848 to 1.2175 V | 5.16 mV |
| ff_cold | 2.7 V | 1.1835 to 1.2137 V | 5.18 mV | 1.1849 to 1.2173 V | 5.12 mV |
| ff_cold | 3.6 V | 1.1833 to 1.2139 V | 5.24 mV | 1.1848 to 1.2176 V | 5.17 mV |
| ff_hot | 2.7 V | 1.1833 to 1.2137 V | 5.27 mV | 1.1851 to 1.2177 V | 5.17 mV |
| ff_hot | 3.6 V | 1.1833 to 1.2138 V | 5.29 mV | 1.1851 to 1.2178 V | 5.19 mV |

Every sample lies within 1.164 to 1.236 V. Three sigma is 15.9 mV at most, against 36 mV of the `vout_accuracy` row. The schematic figures were taken before the mirror M4/M5 went from three to four fingers (same W and L), the extracted ones after. The extracted core splits every finger into its own device, each with its own mismatch draw, so the two sets differ by their draws as well.

## Minimum load

`make minload` runs `loop` at 0, 10 and 25 uA, below the specified 50 uA, at the five corners and the crossings (`sweeps/minload.toml`, `--at light=1`). The table gives the outer-loop and every-loop margins in degrees on the extracted core.

| Corner | 0 uA | 10 uA | 25 uA |
|---|---|---|---|
| tt | 38.9 / 44.2 | 44.5 / 49.0 | 50.9 / 53.6 |
| ss_hot | 35.5 / 41.4 | 41.2 / 46.9 | 47.7 / 52.5 |
| ss_cold | 38.8 / 41.9 | 46.8 / 47.7 | 54.9 / 52.2 |
| ff_cold | 43.5 / 48.0 | 48.2 / 51.6 | 53.5 / 55.0 |
| ff_hot | 41.5 / 48.3 | 44.6 / 51.3 | 48.4 / 54.8 |
| ffw_cold_lo | 38.8 / 41.6 | 46.9 / 47.2 | 55.0 / 51.7 |
| ffw_cold_hi | 39.0 / 42.0 | 47.0 / 47.6 | 55.2 / 52.1 |
| ffw_hot_lo | 35.4 / 40.9 | 41.2 / 46.4 | 47.7 / 52.0 |
| ffw_hot_hi | 35.7 / 41.3 | 41.4 / 46.7 | 47.9 / 52.2 |
| ssb_cold_lo | 43.3 / 48.1 | 47.9 / 51.6 | 53.2 / 55.1 |
| ssb_cold_hi | 43.4 / 48.5 | 48.0 / 52.0 | 53.4 / 55.5 |
| ssb_hot_lo | 41.7 / 49.0 | 44.8 / 52.0 | 48.5 / 55.5 |
| ssb_hot_hi | 41.8 / 49.2 | 44.9 / 52.2 | 48.6 / 55.7 |
| sf_cold | 41.1 / 44.5 | 47.5 / 49.2 | 54.4 / 53.2 |
| sf_hot | 38.3 / 44.5 | 42.8 / 48.7 | 48.0 / 53.3 |
| fs_cold | 40.5 / 44.3 | 46.9 / 49.0 | 53.9 / 53.2 |
| fs_hot | 37.9 / 44.2 | 42.3 / 48.5 | 47.5 / 53.2 |

The loop stays stable down to zero load, with 35.4 deg at worst (ffw_hot_lo, outer loop). On the schematic (`make minload VIEW=--schematic`, before the M4/M5 change) the worst figures were 37.5 deg at 0 uA, 43.5 deg at 10 uA and 50.2 deg at 25 uA. No bleeder was added. A 25 uA bleeder would fit inside the 120 uA ground-current limit, but it would add a third to the quiescent current of an always-on domain at every load.

## Loop model records

`make records` runs the command bench `records` of `sweeps/records.toml` at the five corners. Like the `model` bench of CI, it simulates the blocks on the extracted core and builds the loop model from them, and then runs the records that are too long for CI. Then `model/plot_records.py` writes `doc/plots/model_psrr.png`, `doc/plots/model_margin.png` and the summary in `build/records/summary.txt`. Every figure below comes from the model.

| Corner | Output, 2.7 to 3.6 V, 50 uA to 5 mA | Line, worst load | Load, worst supply | Margin at 0 / 10 / 25 / 50 uA | Margin, 0 to 5 mA |
|---|---|---|---|---|---|
| tt | 1.20004 to 1.20007 V | 0.024 mV | 0.015 mV | 38.7 / 44.4 / 50.9 / 58.3 deg | 38.7 deg |
| ss_hot | 1.20004 to 1.20008 V | 0.027 mV | 0.022 mV | 35.4 / 41.1 / 47.7 / 55.4 deg | 35.4 deg |
| ss_cold | 1.20002 to 1.20005 V | 0.021 mV | 0.011 mV | 38.5 / 46.6 / 52.7 / 56.4 deg | 38.5 deg |
| ff_cold | 1.20003 to 1.20007 V | 0.024 mV | 0.013 mV | 43.3 / 48.0 / 53.5 / 58.9 deg | 43.3 deg |
| ff_hot | 1.20005 to 1.20010 V | 0.033 mV | 0.026 mV | 41.4 / 44.6 / 48.5 / 53.4 deg | 41.4 deg |

The margins are the worse of the outer loop and every loop. The model's static output has no mismatch, so the spread of the output comes from the mismatch runs above. Below 50 uA the model follows `make minload` within 0.5 deg at every corner, and from 50 uA to 5 mA the margin stays above its value at 50 uA.

PSRR of the model at 5 mA, in dB:

| Corner | 1 kHz | 10 kHz | 100 kHz | 1 MHz |
|---|---|---|---|---|
| tt | 86.4 | 63.3 | 26.0 | 3.8 |
| ss_hot | 84.1 | 58.9 | 21.2 | 3.0 |
| ss_cold | 85.9 | 63.3 | 26.2 | 5.1 |
| ff_cold | 86.6 | 65.9 | 30.0 | 4.4 |
| ff_hot | 85.1 | 62.2 | 25.0 | 2.5 |

The model reads 1 to 2.6 dB below the `psrr` bench at 10 kHz (design note on the loop model), so these curves are a little pessimistic.

The spread of Rf2 Cf2 from 0.54 to 1.60 of each corner's own value, the rest held, moves the worst margin at tt and 50 uA to 52.8, 58.3 and 54.9 deg, with p_f at 8.0, 4.0 and 2.2 times the crossover. On top of the slow corner's own passives the factor 1.60 goes past the real spread and puts p_f at 0.68 of the crossover at ss_cold and 5 mA. The real spread is covered by the corners and `make crossings`.

## Bias range

`make bias_range` runs `loop`, `load_step` and `startup` at 1.5 and 2.5 uA of bias current at the five corners, on the extracted core, with EN tied to VIN. It took 7.6 min with `JOBS=6` on 8 cores. `loop` and `load_step` were run before the soft-start capacitor went from 5 to 4 pF, which does not enter regulation (SS sits at VIN there); `startup` was run again after that change, and the first `startup` run is the failure below. Every binding row is met at both ends, and p_f stays at least 1.547 times the crossover.

| Corner | Bias | Worst margin | p_f over crossover, worst | Outer crossover | Undershoot | Settling | Release overshoot | Start-up peak | Error at 30 us |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1.5 uA | 57.9 deg | 4.632 | 741 to 899 kHz | 117.6 mV | 2.88 us | 108.9 mV | 1.266 V | 0.0005 % |
| tt | 2.5 uA | 55.0 deg | 3.309 | 930 to 1258 kHz | 97.8 mV | 2.24 us | 86.0 mV | 1.296 V | 0.0002 % |
| ss_hot | 1.5 uA | 55.4 deg | 5.753 | 547 to 666 kHz | 168.9 mV | 4.04 us | 156.9 mV | 1.235 V | 0.0039 % |
| ss_hot | 2.5 uA | 52.0 deg | 4.251 | 676 to 901 kHz | 142.0 mV | 3.04 us | 127.4 mV | 1.310 V | 0.0002 % |
| ss_cold | 1.5 uA | 59.4 deg | 2.515 | 790 to 1042 kHz | 99.3 mV | 2.83 us | 95.1 mV | 1.235 V | 0.0022 % |
| ss_cold | 2.5 uA | 56.0 deg | 1.547 | 1025 to 1694 kHz | 81.0 mV | 2.21 us | 74.8 mV | 1.284 V | 0.0002 % |
| ff_cold | 1.5 uA | 59.3 deg | 4.686 | 948 to 1122 kHz | 89.5 mV | 2.21 us | 81.3 mV | 1.295 V | 0.0002 % |
| ff_cold | 2.5 uA | 56.8 deg | 3.314 | 1208 to 1585 kHz | 73.7 mV | 1.77 us | 62.2 mV | 1.293 V | 0.0002 % |
| ff_hot | 1.5 uA | 53.9 deg | 9.350 | 708 to 822 kHz | 146.9 mV | 3.12 us | 132.0 mV | 1.317 V | 0.0002 % |
| ff_hot | 2.5 uA | 50.3 deg | 7.105 | 876 to 1081 kHz | 124.4 mV | 2.38 us | 104.8 mV | 1.331 V | 0.0001 % |

The margin is the worse of the outer loop and every loop over the five loads, and the crossover spans the five loads. The start-up peak is over the four orders of `startup`, and the error at 30 us over the first two.

**Miss found and mended.** With the 5 pF soft-start capacitor, `startup_settling` was missed at ss_hot and 1.5 uA: 1.32 % at 30 us in order 2 (VREF and bias rising with the supply), at 50 uA and 5 mA. The soft-start current is a copy of the bias current, so it and the wake-up delay take a third longer at 1.5 uA. With 4 pF the same runs give 0.0039 % (design note on the power-down).
