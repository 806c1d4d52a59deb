# Enable block layout

## Design

The enable block is drawn by `layout/ldo_enable.py` as six rows of kit transistors under one row of MIM capacitors, 184 um by 201 um.

- The EN pull-down takes the two lowest rows, three 40 um devices each. Above them are the NMOS of the receiver, filter and latch, then the NMOS of the wake-up delay, hold, soft-start, end-of-soft-start comparator and READY driver.
- The PMOS stand in two rows in one NWell: the bias copies, the filter comparator, the latch and the end-of-soft-start pair in one, and the five 20 um loads with the READY and hold drivers in the other.
- MFA and MFB sit side by side with the same orientation, as do MFD and MFM, MCA and MCB, and MCD and MCM.
- Each row has a tap strip below it, and the supply strips of its devices run straight down into it. A second substrate strip lies above the NMOS rows, because MCD is 8 um tall.
- Diffusion strips drop on Metal1 to Metal2 tracks below their row and gates rise from a poly bar to tracks above it. A net that has more than one track gets a Metal3 spine near the middle of its own terminals.
- The capacitors stand in one row from the 4 um XCON to the 51.6 um XCSS. Each has a Metal5 tab from its bottom plate and a TopMetal1 tab from its top plate at its left end, and stacks take both down to Metal3 and on to Metal2 tracks below the row.
- Every port is a Metal3 pin on the bottom edge, 3 um long. VIN, VSS, GATE and VOUT are 1 um wide and the others 0.6 um. Pins of different nets are at least 3.2 um apart.

The rule script gives at most 14.4 um from N+ Activ to a substrate tie. Extraction finds 678 fF of wiring.

The drawn wiring loads the nodes that must follow a supply ramp while EN is low (DLYB, X, HOLDB) towards VSS, so the schematic carries larger capacitors and hold devices than it did before the block was drawn:

| Device | Before | Now |
|---|---|---|
| XCDB (DLYB to VIN) | 5 um | 12 um |
| XCX (X to VIN) | 5 um | 6 um |
| XCHB (HOLDB to VSS) | 7 um | 9 um |
| XMDIS | 16 um, 4 fingers | 32 um, 8 fingers |
| XMHN | 1 um | 2 um |

## Failures and fixes

- The first draw had only the strip below each row, and the top corners of MCD were 20.05 um from it (LU.b). The strip above the NMOS rows brought this to 14.43 um.
- The NWell ended 0.5 um past the ntap strips, and the kit's deck wants 0.62 um around a well tie inside ThickGateOx (NW.e1). It now ends 1 um past them.
- The block bench first took its mirror diode from `ldo_bias`. Since that cell has no layout yet, the row was reported as met on the schematic and failed. The bench now carries its own copy of M1, as the EA and gain-stage benches do.
- All spines first stood in one group right of the rows, below the pins. The tracks then ran up to 130 um, and the block had 1503 fF of wiring, with 164 fF on SD, 130 fF on SDB, 118 fF on ON, 109 fF on X, 92 fF on FC and 89 fF on RD. On the extracted core `ready_fall` was 1.44 to 1.90 us in all ten cases (limit 1 us). `shutdown_current` with the sink released was 148.6 to 219.9 uA at 2.7 V (tt, ss_hot, ss_cold), so the block had not reached a full off there. We did not trace that case further. `en_glitch` was 0.166 % at worst and `mode_change_peak` 1.2043 V. With each spine among its own terminals, the wiring fell to 664 fF, `ready_fall` to 0.58 to 0.82 us and `shutdown_current` to 0.084 uA at worst.
- A spine placed 0.5 um beside a via1 pad of its own net left a 0.2 um Metal2 notch (M2.b). A spine now stands exactly on each terminal of its net or at least 0.65 um clear of it.
- With the first sizes, `off_during_ramp` was 0.153 to 0.220 V at the five corners (limit 0.1 V) and `off_during_fast_ramp` 0.194 to 0.214 V, three corners over 0.2 V. At ss_cold, 3.6 V, as VIN passed 1.0 V, DLYB had reached 0.69 V against 0.89 V with the schematic block, HOLDB stood at 0.30 V instead of 0 and the pass gate at 0.30 V instead of 0.79 V, so the pass device conducted. The same run of the main branch (schematic block, the other drawn blocks extracted) gives 0.093 V at ss_hot and 0.039 V at ss_cold. The steps below were run with `off_ramp` at 3.6 V, 10 us and 1 us ramps:

| Step | ss_hot | ss_cold |
|---|---|---|
| XCDB 9 um, XCSD 7 um | 0.127 / 0.123 V | 0.103 / 0.089 V |
| XCDB 12 um, XCSD 8 um, XCX 6 um, XCHB 9 um | 0.109 / 0.105 V | 0.077 / 0.066 V |
| and XCSDB 8 um | 0.106 / 0.102 V | |
| and XMHN 2 um | 0.106 / 0.101 V | |
| and XMDIS 32 um (kept) | 0.095 / 0.090 V | |
| XCDB 12 um and XMDIS 32 um alone | 0.106 / 0.103 V | 0.081 / 0.069 V |

  XMHN at 2 um brought HOLD_N from 0.32 to 0.03 V at 2 us into the ramp at ss_hot, but the output barely moved. Why the drawn block still holds the gate about 60 mV lower than the schematic one at that point was not found.
- With XCSD and XCSDB at 8 um, `mode_change` stopped at ff_cold, 2.7 V, with a timestep too small at 57.04 us, just after EN rose again in the run that drops EN 10 us into a wake-up. Both went back to 5 um. `mode_change` at ff_cold, 2.7 V then peaked at 1.2023 V, and `off_during_ramp` at ss_hot rose from 0.095 V to 0.0965 V (1 us ramp 0.092 V).

## Figures

Rows of the regulator on the extracted core with the drawn block, `signoff sim signoff/ldo.toml BENCH` at the five corners:

| Row | Worst | Limit |
|---|---|---|
| `en_on_threshold` | 0.856 V (ss_cold, 3.6 V) | at most 1.0 V |
| `en_off_threshold` | 0.494 V (ff_hot, 2.7 V) | at least 0.4 V |
| `en_hysteresis` | 67.5 mV (ff_cold, 2.7 V) | at least 50 mV |
| `en_input_current` | 0.738 uA (ff_cold, 3.6 V) | at most 1 uA |
| `shutdown_current` | 0.084 uA (ff_hot, 3.6 V) | at most 1 uA |
| `discharge_time` | 1.37 us (ss_hot, 2.7 V) | at most 10 us |
| `ready_fall` | 0.853 us (ss_hot, 2.7 V) | at most 1 us |
| `wakeup_settling` | 18.1 us (ss_hot, 3.6 V) | at most 25 us |
| `wakeup_peak` | 1.2008 V (ss_cold, 3.6 V) | at most 1.26 V |
| `ready_error` | 0.023 % (ss_cold, 2.7 V) | at most 1 % |
| `ready_delay` | 21.3 us (ss_hot, 3.6 V) | at most 30 us |
| `mode_change_peak` | 1.2026 V (ff_cold, 3.6 V) | at most 1.26 V |
| `en_glitch` | 0.119 % (ff_cold, 3.6 V) | at most 1 % |
| `en_glitch_ready` | 0.991 of the supply (ss_cold, 2.7 V) | at least 0.5 |
| `off_during_ramp` | 0.0967 V (ss_hot) | at most 0.1 V |
| `off_during_fast_ramp` | 0.0923 V (ss_hot) | at most 0.2 V |
| `fast_ramp_peak` | 1.2008 V (ss_cold, 3.6 V) | at most 1.4 V |
| `dip_recovery_peak` | 1.312 V (ss_hot, 3.6 V) | at most 1.4 V |
| `startup_peak` | 1.309 V (ff_hot) | at most 1.4 V |
| `startup_settling` | 0.0008 % (ss_hot) | at most 1 % |
| `startup_no_bias` | 0.066 V (ss_hot) | at most 1.4 V |
| `regulates` | 1.2000 to 1.2001 V | 1.164 to 1.236 V |
| `phase_margin` | 51.69 deg (ff_hot) | at least 45 deg |
| `ground_current` | 89.88 uA (tt) | at most 120 uA |

The ground current is the same as with the schematic block in the same run (89.88 uA at tt, 5 mA). Against the main branch's figures, the worst loop margin moves by -0.17 to +0.03 deg over the corners.

`off_during_ramp` keeps only 3.3 mV of margin at ss_hot, where the main branch had 7 mV.
