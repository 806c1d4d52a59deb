# Enable block layout with the reverse-blocking inputs

## Design

`layout/ldo_enable.py` draws the enable block with the ports RAIL, VB, FWD and PG, the split output discharge (XMDF, XMDE, XMDIS, XMDL), the output-low detector (XMLP, XMLN, XCLV), the PG inverter (XMN8, XMP8) and the READY stack XMRP3, XMRP0, XMRP1, XMRP2 from VIN down to READY with XMRN4 beside it. The latest schematic change widened XMGH to 256 um in 32 fingers and XMDF to 96 um in 16 fingers, made XMLP 2 um by 8 um and XCLV 25 um square, and put XMRP3 at the top of the READY stack. The block is now 228.6 um by 224.0 um, up from 213.6 um by 224.0 um before that change.

Every W, L, finger count and MIM side is in the table `SIZES` at the top of the script, in the order of the schematic. The rows list only the connections, so a change of size is one line, and the rows, tracks and capacitor row follow it.

- The left column holds the NMOS rows from the EN pull-down up to the discharge row, and the PMOS in two rows in one NWell on VIN above them. The upper PMOS row holds MLP at its left end, the 20 um loads, MP8 and the READY stack in the order MRP3, MRP0, MRP1, MRP2. MLP is now 8 um long instead of 20 um, so this row, and with it the left column, is 12 um shorter (132.8 um).
- The discharge row stands right under the NWell. It holds MLN, MDL, MDF, MDE and MDIS, in that order, and MDF with its 16 fingers makes it about 7 um longer. DF, VOUT and DS run on 1.5 um Metal2 tracks with three Via1 on every strip, and VOUT meets its 1 um spine through a two by three Via2 array. DF and DS need no spine, because all their strips are in this row.
- The VSS spine stands 0.85 um beside the first source strip of MDIS, and the row's tap meets it through two by two arrays of Via1 and Via2. The current of the strong path therefore reaches the VSS spine through a few um of tap Metal1.
- MGH has an NWell of its own on VB, at the top right, level with the upper PMOS row. It cannot share the VIN well, because in reverse VIN is at 0 V while VB and GATE stay near 1.2 V. With 32 fingers its Activ is 28.5 um long, more than the 25 um of XCHB above it, so the script places it with its well ending at the right end of the capacitor row, and its left end stands 2.3 um under XCSS. The block is then no wider than the capacitor row, where MGH at the left end of XCHB would have added 5.5 um. RAIL and GATE run on 2 um Metal2 tracks. The VB well is 59 um from the VIN well, where NW.b1 needs 1.8 um.
- The HOLDB spine stands 0.65 um beside the gate contact of MGH, since the GATE spine takes the place on the contact. From the gate, HOLDB runs 22 um up the spine and 4.9 um along the capacitor track to the top plate of XCHB. MN3, MP3, MN4 and MP4 reach the same spine on Metal2 tracks through the empty band right of the left column.
- The capacitor row has twelve MIM. XCLV, now 25 um, comes first, over MLP and the discharge row, so that LOWV stays short. The 15 um it gained is what the block gained in width. XCHB comes last, over MGH.
- A spine of a net whose transistors all stand in the left column stays in the left column. No track of the left column therefore crosses the gate hold. The capacitor tracks are not counted here, since they run above every row.

The rule script gives at most 15.33 um from N+ Activ to a substrate tie (limit 20 um), and every wide-metal rule passes. The extraction of the final `signoff run signoff/ldo_enable.toml` finds 1021 fF of wiring, against 955 fF before the change. Most of the difference is on the gate hold, whose gate bar and tracks are four times as long (HOLDB 116 fF against 89 fF, GATE 43 fF against 19 fF, RAIL 47 fF against 22 fF, VB 42 fF against 21 fF). LOWV has 29.3 fF against 25.3 fF.

## Pins

Every port is a Metal3 pin on the bottom edge, 3 um long, with at least 3.2 um between pins. Positions are from the left edge of the block, with the place before the change for comparison.

| Port | Left edge | Before | Width |
|---|---|---|---|
| EN | 6.27 um | 6.27 um | 0.6 um |
| HOLD_N | 11.75 um | 11.75 um | 0.6 um |
| EAOUT | 15.58 um | 16.88 um | 0.6 um |
| VOUT | 19.42 um | 28.29 um | 1.0 um |
| FWD | 23.65 um | 32.53 um | 0.6 um |
| VSS | 31.88 um | 24.09 um | 1.0 um |
| IBIAS | 39.34 um | 37.94 um | 0.6 um |
| READY | 43.41 um | 43.41 um | 0.6 um |
| VREF | 59.04 um | 59.04 um | 0.6 um |
| SS | 64.67 um | 63.42 um | 0.6 um |
| VIN | 68.47 um | 67.22 um | 1.0 um |
| PG | 125.03 um | 137.68 um | 0.6 um |
| VB | 206.92 um | 185.92 um | 2.0 um |
| GATE | 212.15 um | 194.05 um | 1.0 um |
| RAIL | 216.72 um | 198.27 um | 2.0 um |

The pins follow their devices. VSS moved right with MDIS, which let VOUT and FWD take places among the MDF strips, PG moved left with MN8 and MP8 in the shorter PMOS row, and VB, GATE and RAIL moved right with XCLV and the wider MGH.

## Block row

`bench/enable_block.sp` ties RAIL and VB to VIN through 10 ohm and FWD and PG to VIN through 1 kohm, which is forward operation with the output comparator high. `enable_block_on_threshold` (limit 0.5 to 0.95 V) on the schematic comes from `signoff sim signoff/ldo_enable.toml enable_block --schematic`, and the extracted figures from the final `signoff run signoff/ldo_enable.toml -j 2`, which ends in SIGNOFF PASS with DRC, LVS (87 devices and 15 ports), extraction and the row.

| Corner | On, schematic | On, extracted | Off, schematic | Off, extracted |
|---|---|---|---|---|
| tt | 0.755 V | 0.757 V | 0.669 V | 0.667 V |
| ss_hot | 0.667 V | 0.670 V | 0.574 V | 0.572 V |
| ss_cold | 0.800 V | 0.802 V | 0.736 V | 0.734 V |
| ff_cold | 0.767 V | 0.768 V | 0.688 V | 0.687 V |
| ff_hot | 0.587 V | 0.589 V | 0.496 V | 0.493 V |

The hysteresis is 64 to 93 mV on the schematic and 68 to 98 mV extracted.

## Output held low on a supply ramp

We ran `off_ramp` of `signoff/ldo.toml` at 3.6 V with all ten blocks extracted, this one included (`signoff sim signoff/ldo.toml off_ramp`, ss_hot and ss_cold in one run, tt, ff_cold and ff_hot in another).

| Corner | `off_during_ramp` (10 us, limit 0.1 V) | `off_during_fast_ramp` (1 us, limit 0.2 V) |
|---|---|---|
| tt | 0.0672 V | 0.0743 V |
| ss_hot | 0.0792 V | 0.0855 V |
| ss_cold | 0.0642 V | 0.0648 V |
| ff_cold | 0.0617 V | 0.0692 V |
| ff_hot | 0.0710 V | 0.0858 V |

Before the change the drawn block missed `off_during_ramp` with 0.1094 V at ss_hot and gave 0.1013 V at ss_cold, in runs with `ldo_reverse` as its schematic. The output was then held down in the first 2.3 us of the ramp by the discharge alone, whose strong path waits for LOWV, and LOWV followed HOLD through XCLV against 25 fF of wiring. With the larger XCLV and the wider MDF and MGH both rows are met at every corner. The node voltages were not probed again.

## Soft-start fault

`tests/faults/soft_start_cap_shorted.patch` still applies to the new script and schematic without an offset, because none of its context lines moved, so it was left as it is. On a `git archive` copy with the patch applied, `signoff extract signoff/ldo_enable.toml ldo_enable` matches the patched layout to the patched schematic, with XCSS extracted from SS to SS. `signoff sim signoff/ldo.toml wakeup` on that copy, every block extracted, gave:

| Figure | tt | ff_cold |
|---|---|---|
| READY after EN | 6.32 to 6.68 us | 5.89 to 6.25 us |
| Error at READY | 6.24 to 7.72 % | 4.42 to 6.66 % |
| Wake-up peak | 1.284 to 1.293 V | 1.273 to 1.292 V |

`ready_error` fails at both corners, so the fault is still caught by the row it names.

## Failures and fixes

- The first build stopped with no place for the VSS spine. The bottom plate of XCHB put a VSS terminal at the far right, so VSS was sent to the right column, where its spine could not reach the NMOS taps. The column of a spine is now chosen from the transistor terminals alone.
- The kit's deck found 40 V2.b1 errors. Where the 2 um RAIL spine meets its 2 um track, the Via2 array had four by four cuts at 0.22 um. Arrays with more than three rows and columns now take 0.29 um.
- With the discharge row at the bottom of the left column, LOWV had 41.8 fF of wiring and `off_during_ramp` at ss_hot rose from 0.1048 V (schematic block) to 0.1123 V. The discharge row moved up under the NWell with MLN in it, and MLP and XCLV moved to the left ends of their rows, which gave 25.3 fF and 0.1094 V.

## Not done

- The macro was not built. `layout/ldo.py` stops with two VSS landings 0.5 um apart or less near x = 51.8 um, far left of this block, with the block as drawn before the change as well as now.
- The wake-up, fast-ramp, reverse and handover rows were not run with the block as now drawn. With the first placement of the earlier sizes, `reverse_current` at tt was 0.713 uA (limit 10 uA), and at ss_hot `discharge_time` was 3.78 us and `ready_fall` 0.860 us.
