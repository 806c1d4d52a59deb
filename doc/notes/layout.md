# Drawn core

Every block is drawn by one gdstk script a block under `layout/`. The transistors, resistors, MIM capacitors and ties are the kit's PCells, drawn one at a time by KLayout in `$PYTHON_EXE` (`layout/pcell.py`), and the scripts place and wire them with the layer numbers and helpers of `layout/draw.py` (rectangles, via arrays and stacks, ties, pins, and a transistor placed by its Activ). `make layout` writes the GDS to `build/layout/`, then the macro and its LEF (design note on the whole macro), and runs the rule script on all of them. Each block has its own configuration (`signoff/ldo_BLOCK.toml`), where signoff checks DRC, LVS and extraction and judges one row on the block alone at every corner. In `signoff/ldo.toml` every block carries its layout, so every bench of the whole regulator simulates their extracted netlists (capacitance only). Every port of a block is a Metal2 or Metal3 pin on the edge that faces the macro's routing channel. The pass block, the bias cell, the limit, the capacitor array and the enable block have design notes of their own.

## Blocks

- `ldo_ea`: the pair M2/M3 is drawn as ABBA over BAAB, one 6 um finger a unit, and the mirror M4/M5 the same way with 1.5 um fingers. Each pair and mirror pattern has a dummy finger at each end, tied off. The soft-start input M2B lies beyond the right-hand dummy of each pair row, two fingers with a shared source, and has no dummies of its own because it is off in regulation. M8 and M10 share a row, M9 sits at the end of a mirror row. Metal1 stubs reach Metal2 tracks beside each row, and the tracks end on one Metal3 spine a net. Cs is six 4 pF units in a 3 by 2 array, the SHUNT bottom plates on one Metal5 sheet. The spine of each port runs on down to the bottom edge, where it is the pin.
- `ldo_gain`: M6, M12B, M12A, M16 and M17 in one NMOS row over the VSS bus and substrate tie, M13, M7, M11, M15 and M18 in one PMOS row under the VIN bus and well tie. M15 sits over M16 and M18 over M17, so NREF and PLOAD each drop straight down on Metal2, and PLOAD runs on Metal4 along the channel between the rows to M7's gate and to Cd below the ties. HOLD_N runs on Metal2 to the left edge. Every port drops on Metal3 to the bottom edge, left of Cd (PBIAS right of it), and VIN crosses the rows on Metal4, which is free left of Cd.
- `ldo_divider`: the 12 rhigh units and three dummies in one row, DABABABDAABAABD (A for Rf2, B for Rf1). The offsets of the seven A units from the centre slot (-6, -4, -2, +1, +2, +4, +5) and of the five B units (-5, -3, -1, +3, +6) both sum to zero, so Rf2 and Rf1 share a centroid. Seven and five units can't do that around the half-slot centre of a row of twelve, which is why the third dummy sits in the middle. Cf2 is two 2.5 pF units below the row, top plates at FB. The three ports drop to the bottom edge right of Cf2, OUT from its track on Metal3 and FB on Metal4, so that the two runs never cross on one metal.

Every N+ area outside a well lies within 20 um of a substrate tie. The rule script (`layout/rules.py`) gives 6.85 um in `ldo_ea` and 3.45 um in `ldo_gain` as upper bounds, and `ldo_divider` has no N+ outside a well. It finds no space beside a wide line under twice the required value on any metal.

## Failures and fixes

- The mirror M4/M5 first had three fingers each, and no order of three fingers is a true common centroid (ABA over BAB leaves the centroids a third of a row pitch apart). Both now have four 1.5 um fingers with the same W and L, drawn ABBA over BAAB. Without mismatch the EA offset is still 0 mV at every corner on the extracted block (`signoff sim signoff/ldo_ea.toml ea_offset --samples 0`).
- The block rows first used `ldo_bias` for the mirror reference, but a row on a block alone is judged only when every cell its bench uses is drawn. The EA and gain-stage benches therefore carried their own copy of the bias diode M1 until `ldo_bias` was drawn, and now instantiate the drawn block.
- A gain-stage row taken with the output 1 V under VIN could not see DR15, because M7 then has plenty of headroom. The bench also measures the gain with the output 0.437 V under VIN (the pass gate at 50 uA at ff_hot), and the row `gain_stage_gain_light` judges it at ff_hot.
