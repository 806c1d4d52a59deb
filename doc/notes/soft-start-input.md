# Soft-start input of the EA

The soft-start ramp SS enters the EA as a third input device, M2B, which has the size of M2 and shares its drain (DIODE) and the tail. While SS is below VREF, M2B takes the tail current that M2 would take, so the pair follows the lower of SS and VREF. At the end of the wake-up SS is near VIN and M2B is off, which leaves a drain junction at DIODE and a little source capacitance at TAIL in regulation. Every bench that runs the regulator in regulation ties SS to VIN, and so does `ldo_open` until the top level gains its power-down.

In the layout M2B is two 6 um fingers with a shared source in each pair row, beyond the right-hand dummy of the M2/M3 pattern. The pattern, its dummies and the mirror rows are as before. SS has its own gate track in each pair row and its own Metal3 spine, labelled as a port.

## Figures

Every figure below is from the extracted layout, before and after M2B was added. The loop and DC benches take `ldo_ea`, `ldo_gain` and `ldo_divider` extracted and the other blocks as schematics, and the offset row takes `ldo_ea` extracted alone.

| Figure | Corner | Before | With M2B | Command |
|---|---|---|---|---|
| Worst phase margin (`pm_deg`) | tt | 57.95 deg | 57.92 deg | `signoff sim signoff/ldo.toml loop --corner tt,ff_hot -j 2` |
| Worst phase margin (`pm_deg`) | ff_hot | 53.34 deg | 53.30 deg | the same |
| Output (`vout_v`), 50 uA and 5 mA | tt | 1.20006 V, 1.20005 V | 1.20006 V, 1.20005 V | `signoff sim signoff/ldo.toml dc --corner tt --samples 0 -j 2` |
| EA offset, 30 samples a corner | all five | 3.37 mV | 2.08 mV (ff_cold) | `signoff run signoff/ldo_ea.toml -j 2` |
| Area of `ldo_ea` | | 32062 um2 | 32390 um2 | the same |
| Wiring of `ldo_ea` | | 484 fF | 509 fF | the same |

The margins move by less than 0.05 deg, well inside the 1 deg that the power-down may cost. The lower offset is a different mismatch draw, because the extracted netlist now holds four more devices. At tt the same bench gives a sigma of 1.13, 1.39 and 1.50 mV for seeds 1 to 3 with M2B, against 1.55, 1.46 and 1.64 mV without it (`signoff sim signoff/ldo_ea.toml ea_offset --corner tt -j 2 --seed N`), and the worst sample at tt is 4.12 mV.

The planted fault of the shunt diode (M9 with W and L exchanged) still takes the worst margin at ff_hot to 25.75 deg on the extracted core (`signoff sim signoff/ldo.toml loop --corner ff_hot -j 2` on a copy with the patch applied).
