# Bias-current tolerance

The bias current arrives from the chip as a 2 uA sink at IBIAS, and an on-chip current spreads by 20 to 30 %. Every bench of the whole regulator therefore takes it as the parameter `ibias` (2 uA by default), and `make bias_range` runs `loop`, `load_step` and `startup` at 1.5 and 2.5 uA at the five corners. The aim is p_f at least 1.2 times the outer crossover at 1.5, 2 and 2.5 uA at every corner on the extracted core, with every binding row met there.

All figures below are from the extracted core (`ldo_ea`, `ldo_gain` and `ldo_divider` extracted, the other blocks as schematics), made with `signoff sim signoff/ldo.toml loop --at ibias=1.5u,2u,2.5u -j 2` or `make bias_range`, unless a line says otherwise.

## Failure

With Cf2 at 6 pF, p_f over the crossover fell to 1.124 at ss_cold, 2.5 uA and 5 mA (1.167 at 1.5 mA), below the 1.2 that finding DR17 of the review of the drawn core asks for. Every other corner stayed above 2.5. The review had found 1.009 at 2.6 uA with ff transistors and worst-case passives at -40 C and 3.6 V.

## Cause

The crossover is gm2 gm6/(gm9 2 pi Cc1) times the feedback factor, and each of the three transconductances runs from a copy of IBIAS. The devices run in moderate inversion (gm/ID from 6.5 to 15), so the crossover grows with the bias current by a power near 0.7. At tt and 5 mA it rises from 937 kHz at 1.5 uA to 1355 kHz at 2.5 uA. p_f depends on the passives alone, and it is lowest at ss_cold (2.2 MHz with 6 pF), where the crossover is highest. Above z_f the doublet lifts the loop gain, so a crossover that moves towards z_f is pushed further up. At ss_cold and 5 mA the crossover grew from 1158 to 1955 kHz over the same bias range, 1.69 times against 1.45 times at tt.

## Attempts

The worst figure of each column is taken over the five corners and the five loads (50 uA to 5 mA). The margin is the lower of the outer-loop and every-loop breaks.

| Attempt | Bias | p_f over crossover, worst | Worst margin | Crossover at 5 mA, ss_cold |
|---|---|---|---|---|
| Cf2 6 pF (two 44.7 um units), as landed | 1.5 uA | 1.898 (ss_cold) | 55.2 deg (ff_hot, outer, 50 uA) | 1158 kHz |
| | 2.5 uA | 1.124 (ss_cold), missed | 51.9 deg (ff_hot, outer, 50 uA) | 1955 kHz |
| Cf2 5 pF (two 40.8 um units), kept | 1.5 uA | 2.516 (ss_cold) | 54.0 deg (ff_hot, outer, 50 uA) | 1043 kHz |
| | 2 uA | 1.943 (ss_cold) | 52.0 deg (ff_hot, outer, 50 uA) | 1350 kHz |
| | 2.5 uA | 1.548 (ss_cold) | 50.4 deg (ff_hot, outer, 50 uA) | 1694 kHz |

With 5 pF the crossings of `sweeps/crossings.toml` at 2.5 uA give at least 1.392 (ffw_cold_lo, 5 mA) and 50.4 deg (ff_hot), from `signoff sim sweeps/crossings.toml loop --at ibias=1.5u,2.5u -j 2`. At 1.5 uA they give at least 2.319 and 54.0 deg.

A crossover that depends less on the bias current would act at the cause, for example a shunt diode M9 whose current grows faster with the bias than the tail's, so that gm2/gm9 falls as the bias rises. It changes the drawn EA and was not tried.

## Fix

- Cf2 is 5 pF in two 2.5 pF units of cap_cmim (40.8 um square) in `ldo_divider`, redrawn in its layout. z_f and p_f move up by a fifth, and the doublet lifts the gain less at the crossover.
- The price is about 1.5 deg at the hot corners at light load, where the doublet's lead counts. The loop gain at 10 kHz and 5 mA at ss_hot stays at 60.1 dB at 2 uA.
- Over 1.5 to 2.5 uA the crossover still spans 0.55 MHz (ss_hot, 50 uA, 1.5 uA) to 1.69 MHz (ss_cold, 5 mA, 2.5 uA), beyond the planned 0.7 to 1.5 MHz at both ends. No row depends on that range directly.

## Start-up over the bias range

The soft-start and the wake-up delay of the enable block charge their capacitors from copies of the bias current, so they slow down at 1.5 uA. With a 5 pF soft-start capacitor the first `make bias_range` missed `startup_settling` at ss_hot and 1.5 uA (1.32 % at 30 us); with 4 pF it gives 0.0039 % there (design note on the power-down). The whole table of `make bias_range` is in the notes on the runs outside CI: at 2.5 uA p_f over the crossover is at least 1.547 (ss_cold, 5 mA) and the worst margin 50.3 deg (ff_hot, outer loop, 50 uA); at 1.5 uA the worst undershoot is 168.9 mV and the slowest settling 4.04 us (ss_hot).
