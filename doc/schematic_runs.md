# Runs outside CI

These runs take every block as its schematic with the estimated wire loads of `ldo_open`. They are made with the make targets named below, from a checkout with the circuit of this commit, and their output goes to `build/`. CI runs the five corners of the specification on the extracted core instead.

## Crossings

`make crossings` runs every bench of `signoff/ldo.toml` at the five corners and at the twelve crossings of `sweeps/crossings.toml`: ss transistors with best-case passives and ff transistors with worst-case passives at -40 and 125 C and 2.7 and 3.6 V, plus sf and fs at -40 and 125 C (2.7 V, typical passives). It took 95 s on 8 cores. Every row is met except the stretch row.

| Row | Worst figure | Where | Limit |
|---|---|---|---|
| regulates | 1.2001 V | ffw_hot_hi | 1.164 to 1.236 V |
| vout_accuracy | 1.1901 V | tt, 3.6 V, sample 7 of 20 | 1.164 to 1.236 V |
| phase_margin | 52.6 deg | ffw_cold_lo, every loop, 5 mA | at least 45 deg |
| phase_margin_60 (stretch) | 52.6 deg, 24 of 170 values under 60 | ffw_cold_lo | at least 60 deg |
| doublet_above_crossover | 1.273 | ffw_cold_lo, 5 mA | at least 1 |
| undershoot | 145.3 mV | ss_hot | at most 200 mV |
| load_settling | 3.43 us | ss_hot | at most 5 us |
| psrr | 60.0 dB | ss_hot, 2.7 V | at least 40 dB |
| startup_peak | 1.336 V | ff_hot, order 1, 5 mA | at most 1.4 V |
| startup_settling | 0 % | every corner | at most 1 % |
| startup_no_bias | 0.645 V | sf_hot | at most 1.4 V |
| ground_current | 77.4 uA | tt | at most 120 uA |
| noise | 130.6 nV/rtHz | ss_hot | at most 200 nV/rtHz |
| inner_loop_overshoot | 3.3 % | ffw_hot_hi | at most 25 % |

With 100 fF added at EAOUT and at FB (`signoff sim sweeps/crossings.toml loop --at cextra=100f`) the worst margin is 54.9 deg (ffw_cold_lo, every loop, 5 mA), p_f over the crossover at least 1.287 and the loop gain at 10 kHz at ss_hot at least 59.9 dB.

## Mismatch

`make mismatch` runs `dc` with 300 samples at each of the five corners and both supply ends (3000 samples, 50 uA and 5 mA each). It took 115 s on 8 cores.

| Corner | Output at 2.7 V | sigma | Output at 3.6 V | sigma |
|---|---|---|---|---|
| tt | 1.1833 to 1.2138 V | 5.25 mV | 1.1832 to 1.2140 V | 5.29 mV |
| ss_hot | 1.1834 to 1.2136 V | 5.27 mV | 1.1833 to 1.2137 V | 5.29 mV |
| ss_cold | 1.1836 to 1.2136 V | 5.16 mV | 1.1834 to 1.2138 V | 5.22 mV |
| ff_cold | 1.1835 to 1.2137 V | 5.18 mV | 1.1833 to 1.2139 V | 5.24 mV |
| ff_hot | 1.1833 to 1.2137 V | 5.27 mV | 1.1833 to 1.2138 V | 5.29 mV |

Every sample lies within 1.164 to 1.236 V. Three sigma is 15.9 mV at most, against 36 mV of the `vout_accuracy` row.

## Minimum load

`make minload` runs `loop` at 0, 10 and 25 uA (below the specified 50 uA) at the five corners and the crossings (`sweeps/minload.toml`, `--at light=1`). The table gives the outer-loop and every-loop margins in degrees.

| Corner | 0 uA | 10 uA | 25 uA |
|---|---|---|---|
| tt | 41.2 / 46.9 | 47.0 / 51.8 | 53.6 / 56.5 |
| ss_hot | 37.6 / 43.9 | 43.5 / 49.5 | 50.2 / 55.1 |
| ss_cold | 40.8 / 44.4 | 49.1 / 50.3 | 57.6 / 55.1 |
| ff_cold | 46.2 / 51.0 | 51.0 / 54.6 | 56.5 / 58.0 |
| ff_hot | 44.3 / 51.3 | 47.5 / 54.3 | 51.5 / 57.8 |
| ffw_cold_lo | 40.9 / 44.0 | 49.2 / 49.9 | 57.7 / 54.5 |
| ffw_cold_hi | 41.0 / 44.4 | 49.4 / 50.2 | 57.8 / 54.9 |
| ffw_hot_lo | 37.5 / 43.5 | 43.5 / 49.1 | 50.2 / 54.6 |
| ffw_hot_hi | 37.8 / 43.8 | 43.7 / 49.3 | 50.4 / 54.9 |
| ssb_cold_lo | 46.0 / 51.0 | 50.8 / 54.6 | 56.3 / 58.2 |
| ssb_cold_hi | 46.1 / 51.4 | 50.8 / 55.0 | 56.3 / 58.6 |
| ssb_hot_lo | 44.5 / 52.0 | 47.7 / 55.0 | 51.6 / 58.5 |
| ssb_hot_hi | 44.6 / 52.3 | 47.8 / 55.2 | 51.7 / 58.6 |
| sf_cold | 43.5 / 47.3 | 50.1 / 52.1 | 57.3 / 56.3 |
| sf_hot | 40.8 / 47.3 | 45.4 / 51.6 | 50.8 / 56.2 |
| fs_cold | 42.9 / 47.0 | 49.5 / 51.9 | 56.6 / 56.1 |
| fs_hot | 40.3 / 47.0 | 44.9 / 51.4 | 50.2 / 56.0 |

The loop stays stable down to zero load, with 37.5 deg at worst (ffw_hot_lo, outer loop). From 25 uA every margin is 50 deg or more. No bleeder was added: a 25 uA bleeder would stay inside the 120 uA ground-current limit, but it would add a third to the quiescent current of an always-on domain at every load.
