# Stretch row of 60 degrees

The stretch row `phase_margin_60` asks for 60 degrees at every load, corner and loop break. It is not met, and it stays on the pending list with its best figure. All figures here come from `signoff sim sweeps/crossings.toml loop` on the extracted core (five corners and twelve crossings), each attempt in a copy of the project with one change to `ldo_pass`.

| Attempt | Outer, 50 uA | Every loop, 50 uA | Every loop, 5 mA | Gain at 10 kHz, ss_hot |
|---|---|---|---|---|
| Kept: Cc1 16 pF, Rz 2 kohm | 53.3 deg (ff_hot) | 55.2 deg | 58.2 deg | 59.9 dB |
| Rz 3 kohm | 56.8 deg | 58.3 deg | 44.6 deg | 59.9 dB |
| Cc1 20 pF, Rz 2 kohm | 55.6 deg | 60.0 deg | 58.0 deg | 58.0 dB |
| Cc1 24 pF, Rz 1.5 kohm | 54.8 deg | 61.8 deg | 65.4 deg | 56.4 dB |

The every-loop break can reach 60 degrees with a larger Cc1, but the outer loop at 50 uA stays at 55 to 57 degrees in every attempt, at the hot corners (ff_hot, ssb_hot_lo). There the output pole gm_p/(2 pi C_out) of the pass device at 50 uA sits close to the crossover, and a larger Cc1 lowers the crossover only in proportion to the lost gain at 10 kHz, which PSRR and undershoot need. A larger Rz moves the Miller loop's own crossing up and costs the 5 mA margin.

A floor on the pass current is the remaining lever. The outer margin at ff_hot and ssb_hot_lo rises from 53 to 64 degrees between 50 and 150 uA of load, so 60 degrees needs roughly 60 to 100 uA more pass current. The ground current is already 77.4 uA at tt against the 120 uA limit, which leaves 42 uA at most. We therefore take the row as out of reach with this topology and keep Cc1 16 pF and Rz 2 kohm, which hold 53.3 degrees at worst, 8 degrees above the binding row.
