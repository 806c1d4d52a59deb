# Enable block layout with the reverse-blocking inputs

## Design

`layout/ldo_enable.py` draws the enable block after its schematic gained the ports RAIL, VB, FWD and PG, the split output discharge (XMDF, XMDE, XMDIS, XMDL), the output-low detector (XMLP, XMLN, XCLV), the PG inverter (XMN8, XMP8) and the READY stage XMRP3 and XMRN4. The block is now 213.6 um by 224.0 um, up from 184 um by 201 um.

Every W, L, finger count and MIM side is in the table `SIZES` at the top of the script, in the order of the schematic. The rows list only the connections, so a change of size is one line, and the rows, tracks and capacitor row follow it.

- The left column holds the NMOS rows from the EN pull-down up to the discharge row, and the PMOS in two rows in one NWell on VIN above them. The lower PMOS row is unchanged. The upper one now also holds MLP, MP8 and MRP3.
- The discharge row stands right under the NWell. It holds MLN, MDL, MDF, MDE and MDIS, in that order. DF, VOUT and DS run on 1.5 um Metal2 tracks with three Via1 on every strip, and VOUT meets its 1 um spine through a two by three Via2 array. DF and DS need no spine, because all their strips are in this row.
- The VSS spine stands at the first source strip of MDIS, and the row's tap meets it through two by two arrays of Via1 and Via2. The current of the strong path therefore reaches the VSS spine through a few um of tap Metal1.
- MGH has an NWell of its own on VB, at the top right, level with the upper PMOS row and under XCHB. It cannot share the VIN well, because in reverse VIN is at 0 V while VB and GATE stay near 1.2 V. RAIL and GATE run on 2 um Metal2 tracks. The VB well is 35 um from the VIN well, where NW.b1 needs 1.8 um.
- The HOLDB spine stands on the gate contact of MGH. From the gate, HOLDB runs 0.7 um on its gate track, 22 um up the spine and 1.8 um along the capacitor track to the top plate of XCHB. MN3, MP3, MN4 and MP4 reach the same spine on Metal2 tracks through the empty band right of the left column.
- The capacitor row has twelve MIM. XCLV comes first, over MLP and the discharge row, so that LOWV stays short. XCHB, now 25 um, comes last, over MGH.
- A spine of a net whose transistors all stand in the left column stays in the left column. No track of the left column therefore crosses the gate hold. The capacitor tracks are not counted here, since they run above every row.

The rule script gives at most 15.33 um from N+ Activ to a substrate tie (limit 20 um), and every wide-metal rule passes. Extraction finds 955 fF of wiring, against 678 fF before.

## Pins

Every port is a Metal3 pin on the bottom edge, 3 um long, with at least 3.2 um between pins. Positions are from the left edge of the block.

| Port | Left edge | Width |
|---|---|---|
| EN | 6.27 um | 0.6 um |
| HOLD_N | 11.75 um | 0.6 um |
| EAOUT | 16.88 um | 0.6 um |
| VSS | 24.09 um | 1.0 um |
| VOUT | 28.29 um | 1.0 um |
| FWD | 32.53 um | 0.6 um |
| IBIAS | 37.94 um | 0.6 um |
| READY | 43.41 um | 0.6 um |
| VREF | 59.04 um | 0.6 um |
| SS | 63.42 um | 0.6 um |
| VIN | 67.22 um | 1.0 um |
| PG | 137.68 um | 0.6 um |
| VB | 185.92 um | 2.0 um |
| GATE | 194.05 um | 1.0 um |
| RAIL | 198.27 um | 2.0 um |

## Block row

`bench/enable_block.sp` ties RAIL and VB to VIN through 10 ohm and FWD and PG to VIN through 1 kohm, which is forward operation with the output comparator high. `enable_block_on_threshold` (limit 0.5 to 0.95 V), from `signoff sim signoff/ldo_enable.toml enable_block` at each corner:

| Corner | Schematic | Extracted |
|---|---|---|
| tt | 0.755 V | 0.756 V |
| ss_hot | 0.667 V | 0.669 V |
| ss_cold | 0.800 V | 0.802 V |
| ff_cold | 0.767 V | 0.768 V |
| ff_hot | 0.587 V | 0.589 V |

The off threshold is 0.496 V at worst on the schematic and 0.494 V extracted (both ff_hot), and the hysteresis is 64 to 93 mV on the schematic and 67 to 98 mV extracted. The extracted figures come from the final `signoff run signoff/ldo_enable.toml`, which ends in SIGNOFF PASS with DRC, LVS and the row.

## Output held low on a supply ramp

We ran `off_ramp` of `signoff/ldo.toml` at ss_hot and ss_cold, 3.6 V, with every drawn block extracted and `ldo_reverse` as its schematic. `off_during_ramp` (10 us ramp, limit 0.1 V) is missed with the schematic enable block too:

| Enable block | ss_hot | ss_cold |
|---|---|---|
| Schematic | 0.1048 V | 0.0923 V |
| Drawn, first placement | 0.1123 V | 0.1080 V |
| Drawn, as committed | 0.1094 V | 0.1013 V |
| Drawn, XCLV at 14 um (trial, not committed) | 0.0990 V | 0.0721 V |
| Schematic, XCLV at 14 um (trial) | 0.0936 V | |

`off_during_fast_ramp` (1 us ramp, limit 0.2 V) is 0.1145 V at ss_hot and 0.0910 V at ss_cold with the committed block. The ss_cold figure of the XCLV trial comes from the placement with MLN still in the row above the discharge switches.

In the first 2.3 us of the ramp neither MGH nor M13 holds the pass gate yet, and the output is held down only by the discharge. Its strong path waits for LOWV, which follows HOLD through XCLV. Probes of the ss_hot run at 2.34 us, where the output peaks, gave LOWV at 0.60 V on the drawn block against 0.65 V on the schematic one. Removing the drawn wiring of single nets from the extracted netlist at ss_hot gave:

| Wiring removed | `off_ramp_v` |
|---|---|
| None | 0.1123 V |
| All of the block | 0.1011 V |
| LOWV (41.8 fF) | 0.1050 V |
| DLYB (57.6 fF) | 0.1104 V |
| HOLD | 0.1122 V |
| FWD, DF, DS and VOUT | 0.1118 V |
| Junction areas of all devices | 0.1122 V |

The committed placement brings LOWV from 41.8 to 25.3 fF. What is left is mostly the 81 um spine from the discharge row up to XCLV, 8.7 fF of it towards VSS. A larger XCLV in the schematic would cover the rest, as the trial above shows. The wake-up, fast-ramp and handover rows were not run with the drawn block.

## Soft-start fault

`tests/faults/soft_start_cap_shorted.patch` was regenerated against the new schematic and script. It applies with `patch -p1` to a `git archive` copy, and `signoff extract signoff/ldo_enable.toml ldo_enable` matches the patched layout to the patched schematic. `wakeup` on that copy (drawn blocks extracted, `ldo_reverse` as schematic) gave, at tt and ff_cold:

| Figure | tt | ff_cold |
|---|---|---|
| READY after EN | 7.10 to 7.68 us | 6.75 to 7.36 us |
| Error at READY | 4.44 to 6.21 % | 2.17 to 4.28 % |
| Wake-up peak | 1.284 to 1.293 V | 1.273 to 1.292 V |

`ready_error` fails at both corners, by a factor of two at least. The delays are above the 5.7 to 6.5 us that the header of the patch gives, and the errors at ff_cold below its 4.9 %. With the first placement the same runs gave 6.01 to 6.81 us and 4.87 to 6.96 %, so the READY timing of the faulty block moves with the wiring of the wake-up delay.

## Failures and fixes

- The first build stopped with no place for the VSS spine. The bottom plate of XCHB put a VSS terminal at the far right, so VSS was sent to the right column, where its spine could not reach the NMOS taps. The column of a spine is now chosen from the transistor terminals alone.
- The kit's deck found 40 V2.b1 errors. Where the 2 um RAIL spine meets its 2 um track, the Via2 array had four by four cuts at 0.22 um. Arrays with more than three rows and columns now take 0.29 um.
- With the discharge row at the bottom of the left column, LOWV had 41.8 fF of wiring and `off_during_ramp` at ss_hot rose from 0.1048 V (schematic block) to 0.1123 V. The discharge row moved up under the NWell with MLN in it, and MLP and XCLV moved to the left ends of their rows, which gave 25.3 fF and 0.1094 V.

## Not done

- The macro was not drawn. `layout/ldo.py` has no channel track for RAIL, VB, FWD or PG yet.
- The wake-up, fast-ramp, reverse and handover rows were not run at every corner with the drawn block. `reverse_current` at tt was 0.713 uA (limit 10 uA), and at ss_hot `discharge_time` was 3.78 us and `ready_fall` 0.860 us, both with the first placement.
