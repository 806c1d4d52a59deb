# Pass device layout

The pass block `ldo_pass` is drawn by `layout/ldo_pass.py`. MP is one row of 80 fingers of 10 um, drawn as two halves of 40 fingers, and the sense finger MS sits between the halves. Its Activ is 0.6 um from the nearest pass finger on either side and centred on the height of the pass fingers, so that it sees the same gradient and neighbours as a pass finger. Cc1 is four 4 pF units in two by two under the row, and Rz stands upright beside them. The block is 116 um by 138 um.

## Wiring

- Every source strip rises on Metal1 through the well tie (ntap1 along the whole row) into the VIN bus, which is Metal1, Metal2 and Metal3 over 5 um of height. The well is therefore tied to VIN along its full length.
- Every drain strip carries Via1 along its length and a 0.6 um Metal2 strap, which runs down across the gate strap to the OUT bus under the row. The OUT bus is Metal2 and Metal3, and a Metal4 sheet takes it back over the row to the OUT pin.
- One poly bar under the row joins every gate, with a contact at each pass finger. The gates of MS reach the bar past the bottom of their Activ. A Metal1 strap along the bar runs to the GATE pin on the left and to a via stack, from which TopMetal1 drops to the top plates of Cc1.
- The bottom plates of Cc1 are one Metal5 sheet (CZ), which reaches the lower head of Rz. The upper head of Rz is MILLER.
- ISENSE leaves the drain of MS on Metal2 and climbs through a slot in the Metal2 of the VIN bus to its pin.
- The block's only substrate terminal is the body of Rz, so its substrate tie sits under the VSS pin.

Each drain or source strip carries two fingers, 0.5 mA in a 20 mA short. The buses and the Metal4 sheet are at least 20 um wide along the path of the current, and the large via arrays use the wider cut space of V1.b1 and Vn.b1. The via helper in `layout/draw.py` takes that space as an option.

## Pins

Every port is a pin on the top edge, 3.5 um deep, with 4 um between pins.

| Port | Layer | Width |
|---|---|---|
| GATE | Metal2 | 1 um |
| MILLER | Metal2 | 1 um |
| VSS | Metal3 | 20 um |
| VIN | Metal3 | 20 um |
| ISENSE | Metal2 | 0.6 um |
| OUT | Metal3 | 20 um |

OUT and MILLER are separate ports. The regulator joins them at VOUT, and `ldo_open` keeps them apart as the loop break. The estimated load of the gate bus (XWGATE, 100 fF) has left `ldo_open`, since the extraction now brings it.

## Block row

`signoff/ldo_pass.toml` judges `pass_sense_current` on the extracted block at every corner: the drain current of MS with MP at 5 mA, OUT and MILLER at 1.2 V and ISENSE at 50 mV, where the limit's mirror holds it.

| Corner | Schematic | Extracted |
|---|---|---|
| tt | 5.84 uA | 5.84 uA |
| ss_hot | 5.52 uA | 5.52 uA |
| ss_cold | 5.80 uA | 5.80 uA |
| ff_cold | 6.22 uA | 6.22 uA |
| ff_hot | 5.82 uA | 5.82 uA |

The window is 4.5 to 7.5 uA. A doubled MS gives 11 uA or more and fails it.

## Standing current of the limit

The row `limit_standing_current` was read from device probes of MS and MB inside the regulator, and those probes fail once the blocks are extracted, because the devices are renumbered. It is now read on `bench/limit_standing.sp`, which holds `ldo_bias`, `ldo_pass` and `ldo_limit` alone. Each block has its own supply source, an ammeter joins ISENSE of the pass block to the limit, OUT is held at 1.2 V and the pass gate is swept to the point where OUT carries 5 mA. The figure is the ammeter's current plus the VIN current of the limit, which only MB draws. With the pass block extracted it is 6.53 uA (ss_hot, 2.7 V) to 7.24 uA (ff_cold, 3.6 V), against 7.29 uA from the probes before the pass block was drawn.

## Regulator with the pass block drawn

We ran the regulator benches at the five corners with `ldo_pass`, `ldo_ea`, `ldo_gain` and `ldo_divider` extracted (`ldo_bias`, `ldo_cout`, `ldo_enable` and `ldo_limit` as schematics). Every row below is met. The worst margin of each corner rose by 0.46 to 0.63 deg against the same runs with `ldo_pass` as its schematic and the 100 fF gate estimate in place, and the ground current at tt did not move.

| Row | Worst | Where |
|---|---|---|
| `phase_margin` | 52.26 deg | ff_hot, outer loop, 50 uA |
| `ground_current` | 89.88 uA | tt, 5 mA |
| `vout_accuracy` | 1.1891 to 1.2095 V | 20 mismatch samples, both supply ends |
| `undershoot` | 150.3 mV | ss_hot |
| `load_settling` | 3.41 us | ss_hot |
| `psrr` | 70.97 dB | ss_hot, 3.6 V |
| `short_current` | 14.50 mA | ss_hot, 2.7 V |
| `limit_onset` | 10.17 mA | ff_cold, 2.7 V |
| `limit_standing_current` | 7.24 uA | ff_cold, 3.6 V |
| `short_recovery_peak` | 1.276 V | ff_hot, 3.6 V |
| `limit_step_settling` | 1.54 us | ss_cold |
| `startup_peak` | 1.316 V | ff_hot |
| `line_transient` | 93.5 mV | ss_hot |

| Corner | Worst margin, `ldo_pass` schematic | Worst margin, `ldo_pass` drawn |
|---|---|---|
| tt | 56.02 deg | 56.57 deg |
| ss_hot | 53.28 deg | 53.75 deg |
| ss_cold | 57.33 deg | 57.79 deg |
| ff_cold | 57.55 deg | 58.17 deg |
| ff_hot | 51.76 deg | 52.26 deg |

At 1.5 and 2.5 uA of bias `limit_standing_current` is 6.28 to 7.49 uA (ff_cold, 2.5 uA, 3.6 V at worst).

## Failures and fixes

- The first drawing failed the kit's DRC in five rules, with LVS clean:
  - NW.e1, because the NWell reached only 0.5 um past the ends of the well tie inside ThickGateOx. The NWell and ThickGateOx now reach 1 um past the row.
  - pSD.b, because the pSD of MS and of the two halves left 0.24 um gaps. The gaps are now filled with pSD.
  - V1.b1, V2.b1 and V3.b1, because the bus arrays used the 0.22 um cut space, which is allowed only up to three rows or columns. They now use 0.29 um.
