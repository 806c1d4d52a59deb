# Light-load margin and the doublet

All figures here are from the schematic, in `signoff sim sweeps/crossings.toml loop --at cextra=100f --schematic`, which runs the five corners of CI and the twelve crossings (sweeps/crossings.toml) with 100 fF added at EAOUT and at FB. Each attempt was a copy of the circuit with one change, run the same way.

## Failure

The landed circuit had 44.9 degrees at 50 uA on the every-loop break with ff transistors and worst-case passives at -40 C and 2.7 V, without added capacitance, and about 0.8 degrees less for each 100 fF at the EA output. p_f over the outer crossover fell to 0.93 at the same crossing at 5 mA. Both are findings DR11 and DR12 of the review of the first circuit.

## Cause

At 50 uA the Miller loop and the outer loop cross together near 1.8 MHz at the cold corners, and the gate node with Cc1 adds its phase lag on top of the EA output pole. The doublet's pole p_f sits at 1/(2 pi (Rf1 || Rf2) Cf2), so with worst-case rhigh and MIM it moves down while the cold crossover moves up.

## Attempts

The worst figure of each column is taken over the 17 corners and the five loads (50 uA to 5 mA), with 100 fF at EAOUT and FB.

| Attempt | Every-loop margin, 50 uA | Worst margin, any load | p_f over crossover | Gain at 10 kHz, ss_hot |
|---|---|---|---|---|
| Landed circuit (Cc1 16 pF, Cf2 8 pF) | 43.9 deg | 43.9 deg | 0.936 | 59.8 dB |
| Cc1 20 pF (five units) | 48.7 deg | 48.7 deg | 1.295 | 57.9 dB |
| Rz 2 kohm in series with Cc1, Cf2 8 pF | 54.5 deg | 54.5 deg | 0.806 | 59.8 dB |
| Rz 2 kohm, Cf2 6 pF, kept | 57.1 deg | 54.9 deg (5 mA) | 1.287 | 59.9 dB |

A floor on the pass current was not tried, because the nulling resistor reached the target without spending ground current.

## Fix

- Rz is one rppd bar of 2 um by 15.2 um (2.0 kohm at tt) between Cc1 and the output, in `ldo_pass`. Its zero at 1/(2 pi Rz Cc1), about 5 MHz, cancels most of the gate node's lag at light load.
- Cf2 is now 6 pF in two 3 pF units. p_f moves up by a third and stays above 1.2 times the outer crossover at every load, corner and crossing. The own row `doublet_above_crossover` holds it at 1 or more.
- The worst margin has moved to the every-loop break at 5 mA (ffw_cold_lo), where Rz lets the Miller loop cross higher. Without the added 100 fF it is 52.6 deg there on the schematic (`make crossings VIEW=--schematic`), so added capacitance at EAOUT helps that figure a little.
