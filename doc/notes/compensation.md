# Compensation choice

Cc1, Cs and Cf2 come from the sizing script at tt: Cc1 16 pF for a 1 MHz crossover from beta (gm2/gm9) gm6/(2 pi Cc1), Cs 24 pF for gm9/(2 pi Cs) = 200 kHz, and Cf2 8 pF for z_f at 1.1 times the crossover. They were kept as the script gave them, and the loop was then run at 50 uA, one corner at a time, with `signoff sim signoff/ldo.toml loop --corner CORNER` on the schematic.

Only the width of the pass device was varied. The table gives the margin at 50 uA, the worst load at every corner, for the break between the output and the divider (outer) and for the break at the pass drain (every loop). The every-loop break of the first cut missed the Miller loop (see the note on the loop break), and after its repair only ff_hot was run again at 400 um.

| Pass device | tt outer / every | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| 400 um | 50.7 / not run | 49.3 / not run | 49.8 / not run | 51.8 / not run | 49.0 / 55.1 |
| 600 um | 53.2 / 51.3 | 51.5 / 52.8 | 52.1 / 45.4 | 54.4 / 51.8 | 51.4 / 57.3 |
| 800 um, kept | 54.5 / 52.0 | 52.7 / 53.6 | 53.4 / 46.1 | 55.9 / 52.6 | 52.7 / 58.6 |

With 800 um the outer crossover at 50 uA runs from 0.65 MHz (ss_hot) to 1.06 MHz (ss_cold), p_f stays 1.58 times above it at ss_cold, and the loop gain at 10 kHz and 5 mA is 60.1 dB at ss_hot. The every-loop break is the tighter reading at ss_cold (46.1 degrees), where the Miller loop and the outer loop cross together near 1.8 MHz. The stretch row of 60 degrees is not reached at light load at any corner.
