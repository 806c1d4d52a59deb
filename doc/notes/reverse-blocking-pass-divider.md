# Reverse blocking in the pass block and the divider

When the output is held above an unpowered or lower input, two paths draw current from it. The drain-to-well diode of MP carries 65 to 105 mA into VIN, and the 30 kohm feedback divider takes 40 uA. The well block makes VB, the higher of VIN and VOUT, and the flags FWD (high at VB while VIN is above VOUT) and REV. `ldo_pass` now takes the well of MP and MS from VB, and `ldo_divider` opens the foot of Rf1 with an NMOS switch on FWD.

| Block | Port | Pin | Position in the block's own um | From the lower left corner |
|---|---|---|---|---|
| `ldo_pass` | VB (last port) | Metal3, 2 um wide, top edge, right of OUT | x 74.88 to 76.88, y 17.2 to 20.7 | x 96.05 to 98.05, y 134.0 to 137.5 |
| `ldo_divider` | FWD (last port) | Metal3, 0.6 um wide, bottom edge, left of Cf2 | x -13.21 to -12.61, y -48.31 to -46.31 | x 1.92 to 2.52, y 0 to 2.0 |

The top level still has to wire both ports. Until it does, every deck that instantiates the blocks with their old port lists fails (see the end of this note).

## Pass block

The sources stay on VIN and only the bulk terminal of MP and MS moves to VB. In the layout the well tie could no longer sit between the row and the VIN bus, because the source strips crossed it on Metal1. It now runs under the OUT bus, 2.3 um below the pass Activ and below the gate strap, where only the Metal2 drain straps cross it. The source strips rise on Metal1 straight into the VIN bus at the same height as before. The tie reaches 3.5 um past the right end of the row, where a Via1 and Via2 pair takes VB onto a 2 um Metal3 run up to its pin. The NWell and ThickGateOx now span from 1 um below the tie to 1 um above the row. Nothing else moved, and the block is still 115.8 um by 137.5 um.

`pass_sense_current` does not move, because VB is tied to VIN in `bench/pass_sense.sp`. Figures from the sign-off run of `signoff/ldo_pass.toml` (extracted) and from `signoff sim ... --schematic` at each corner:

| Corner | Schematic | Extracted |
|---|---|---|
| tt | 5.84 uA | 5.84 uA |
| ss_hot | 5.52 uA | 5.52 uA |
| ss_cold | 5.80 uA | 5.80 uA |
| ff_cold | 6.22 uA | 6.22 uA |
| ff_hot | 5.82 uA | 5.82 uA |

We also ran a scratch deck, which is not kept in the project, on the extracted `ldo_pass` with VIN at 0 V, OUT held by a source and the gate on OUT through 1 kohm. It compares the well on OUT, as VB would be in reverse, with the old well on VIN.

| Corner | OUT | Well on VIN | Well on OUT |
|---|---|---|---|
| tt | 1.2 V | 60.8 mA | 28 pA |
| ss_cold | 1.2 V | 49.9 mA | 0.1 pA |
| ff_hot | 1.2 V | 82.2 mA | 50 nA |
| tt | 3.6 V | 591 mA | 0.13 nA |
| ff_hot | 3.6 V | 613 mA | 66 nA |

## Divider foot switch

XR12 now ends at an inner node FOOT, and MF (`sg13_hv_nmos`, 100 um by 0.45 um in ten fingers, bulk on VSS) joins FOOT to VSS with its gate on FWD. Its on-resistance was read with the same kind of scratch deck, the device alone with 1 mV across it and 2.7 V on the gate:

| Process, temperature | Ron |
|---|---|
| tt, 27 C | 15.7 ohm |
| ss, 125 C | 23.3 ohm |
| ss, -40 C | 13.0 ohm |
| ff, -40 C | 11.5 ohm |
| ff, 125 C | 20.3 ohm |

At 3.6 V on the gate the tt figure is 13.4 ohm. The ff_hot figure is near the ss_hot one because ff_hot runs at 125 C.

### Ratio

The switch adds its on-resistance to Rf1, so it raises FB over OUT. On the schematic the 20 mismatch samples draw the same values with and without it, so the change is the switch alone (`bench/divider.sp` at each corner's supply, `signoff sim ... --schematic`):

| Corner | Without switch | With switch | Shift | Switch in the total |
|---|---|---|---|---|
| tt | 0.41420 to 0.41817 | 0.41447 to 0.41843 | +0.00027 | 14 ohm |
| ss_hot | 0.41419 to 0.41818 | 0.41465 to 0.41862 | +0.00046 | 24 ohm |
| ss_cold | 0.41419 to 0.41818 | 0.41437 to 0.41835 | +0.00018 | 13 ohm |
| ff_cold | 0.41421 to 0.41817 | 0.41443 to 0.41838 | +0.00022 | 11 ohm |
| ff_hot | 0.41421 to 0.41817 | 0.41486 to 0.41880 | +0.00065 | 20 ohm |

At most this is +0.16 % of the ratio, or 1.9 mV low at the output. The limit was not eased. The sign-off run of `signoff/ldo_divider.toml` on the extracted block gives:

| Corner | Extracted, 20 samples |
|---|---|
| tt | 0.41433 to 0.41931 |
| ss_hot | 0.41451 to 0.41950 |
| ss_cold | 0.41423 to 0.41922 |
| ff_cold | 0.41429 to 0.41925 |
| ff_hot | 0.41472 to 0.41968 |

The worst value, 0.41968 (ff_hot sample 9), is 0.0011 inside the 0.4208 limit. It is 0.0013 above the worst extracted value before the switch (0.41837), but only 0.00064 of that is the switch. With MF made 100 times wider in the same extracted netlist, the same sample reads 0.41903. The rest comes from the extraction listing the devices in another order, so that the mismatch draws fall on other units.

### Open foot

`open_ua` is the current from OUT at 1.2 V with FWD at 0 V. It has no row. From the sign-off run (extracted, 20 samples):

| Corner | open_ua |
|---|---|
| tt | 3.0e-6 uA |
| ss_hot | 3.4e-4 uA |
| ss_cold | 1.6e-8 uA |
| ff_cold | 7.7e-8 uA |
| ff_hot | 5.6e-3 uA |

### Layout

MF stands left of the array, between the two ptap strips, which now run on past it to a new Metal1 join at the block's left edge. Its sources rise on Metal1 to the upper strip. Its drains carry one Via1 each onto a Metal2 bus, which joins the foot of XR12 (slot 2) on the second bottom track. The gate bar is below the fingers, and FWD climbs from it to Metal3 and drops to the bottom edge. The rule script gives 8.06 um as the largest distance from N+ Activ to a substrate tie (LU.b allows 20 um). The units, dummies, Cf2 and the OUT, FB and VSS pins did not move in the block's coordinates. The block grows from 100.3 um by 61.8 um to 113.9 um by 61.8 um.

## Planted faults

`sense_device_doubled.patch` and `cf2_across_lower_resistor.patch` were regenerated against the new files, with their descriptions kept. Each was applied with `patch -p1` to a copy of the commit made by `git archive`, its block's layout script was run there and `signoff extract` and the LVS check of the block's configuration matched. With the sense patch, `pass_sense` at tt on the extracted block reads 11.69 uA, outside its row.

## Results

Both configurations end SIGNOFF PASS (DRC, LVS, the row), and `layout/rules.py` passes on both GDS files. No design failure was met. Both layouts passed DRC, LVS and the rule script at their first build.

## Not done

- The regulator does not wire VB or FWD yet. These still instantiate the blocks with the old port lists and will fail: `ip/ldo.spice` (XPASS, XDIV), `layout/ldo.py`, `bench/pass_leakage.sp`, `bench/limit_standing.sp`, and the decks `model/decks/pass_dc.sp`, `pass_ac.sp`, `gain_dc.sp`, `ea_dc.sp` and `divider.sp`.
- No regulator bench was run, and the well block took part in no run here. The loop sees the switch only as 11 to 24 ohm in series with Rf1 and the drain capacitance of MF at FOOT, and no loop bench was run with it.
- The on-resistance and reverse figures come from scratch decks that are not kept in the project.
