# READY comparator

## Design

`ldo_ready` watches the output and gives PG, which is high while the output is above about 90 % of 1.2 V. The enable block combines PG with the end of the soft-start to form READY, so a short from before EN, or one that comes in regulation, holds or pulls READY low. The block has its own divider and takes only the bias line and VREF from the rest of the regulator.

| Port | Direction | Use |
|---|---|---|
| VIN | supply | 2.7 to 3.6 V |
| VSS | supply | ground |
| PBIAS | input | bias line, VIN minus about 0.8 V, at VIN while the regulator is off |
| VREF | input | 0.5 V reference, drives gates only |
| OUT | input | regulator output |
| FWD | input | about VIN in normal operation, 0 in reverse |
| PG | output | VIN-domain CMOS, high while the output is good |

- **Divider.** 13 rhigh units of 76.5 kohm (1.5 um by 82 um, 120 um2 each), 7 above the tap and 6 below, so TAP is 6/13 of OUT and meets VREF with the output at 1.0833 V (90.3 %). With rhigh's mismatch coefficient (5 % um), the ratio's 3 sigma error is near 0.4 %. The NMOS XMF at the foot (about 400 ohm when on) opens the divider when FWD is low, so an output held at 1.2 V with VIN at 0 sees only leakage.
- **Comparator.** A PMOS pair, since VREF is only 0.5 V, with a 0.5 uA tail copied from PBIAS and an NMOS mirror load. The pair is 16 um2 a side and the load 32 um2 a side. CB is high while TAP is below VREF.
- **Good stage.** XMN2 and a 0.25 uA copy turn CB into GD, a full-swing signal that is high while the output is good. XMN2 runs at the current density of the mirror output, so it trips where CB equals CA.
- **Deglitch timer.** While GD is low, a 0.125 uA copy charges CF (1.54 pF), and a second PMOS comparator with its own 0.125 uA tail raises FO once CF passes VREF. The delay is C VREF / I, so it follows the bias current and the MIM capacitance but no transistor threshold. GD high empties CF and clears FO at once.
- **Output.** X is pulled up by a 0.25 uA copy and pulled down by two NMOS in series, gated by CB and FO, so X falls only while the output is low and the timer has run out. Two inverters buffer X to PG. Each inverter takes its supply (VL4, VL5) through a bias copy, with a 0.22 pF MIM capacitor (XCV4, XCV5) on it. The capacitors steady the starved supplies when X switches, which without them stopped the simulator on a timestep too small. When the output recovers, CB alone releases X, so PG rises with no deglitch delay.

CB and FO swing from ground to well below VIN, so we let them drive NMOS gates only. Every path from VIN runs through a PMOS whose gate is PBIAS, including the supply of the two inverters (XMH4, XMH5). With the bias line cut, PBIAS is at VIN and the block draws leakage only, whatever level X and PG float to. PG's level does not matter then, because the enable block holds READY low.

VIN current is 0.78 uA at 2 uA of bias (0.57 to 0.99 uA over 1.5 to 2.5 uA), all of it in the tail and the two timer copies while the output is good. The divider takes 1.17 uA from the output at tt, 0.81 uA at ss_cold and 1.97 uA at ff_hot, where rhigh is lowest. The block therefore draws 1.95 uA at tt and 2.73 uA at ff_hot, a little over the 2.5 uA aimed for (failures below).

## Layout

`layout/ldo_ready.py` draws the block in 106.3 um by 106.8 um (11356 um2), the outline it had before CV4 and CV5 were added.

- The divider is one row of 15 units, DABABABABABABAD (A above the tap, B below it, D a dummy tied to VSS). The A offsets from the centre slot (-6, -4, -2, 0, 2, 4, 6) and the B offsets (-5, -3, -1, 1, 3, 5) both sum to zero, so the two parts share a centroid. Links run on Metal2 tracks above and below the array. TAP runs on a track of its own to the channel.
- OUT, TAP and FOOT have Metal3 spines in a channel between the divider and the transistor rows.
- The transistors stand in four rows: the mirror load, the NMOS logic and foot switch, the pair with its tail, and the PMOS copies and inverters. The pair is drawn as ABBA, one 2 um finger a unit, and the load the same way, each with a dummy at both ends. Every unit has the same orientation.
- Each row has a tap strip below it. The lowest strip runs on under the divider as its bottom tie, and a second strip above the array is its top tie. Diffusion strips drop to Metal2 tracks, gates rise to tracks above the row, and nets that span rows have Metal3 spines among their terminals.
- CF sits above the PMOS rows. CV4 and CV5 (12 um by 12 um) stand one above the other to its right, 1.2 um from CF and from each other, so that the TopMetal1 plates are 1.7 um apart. The three bottom plates overlap in one Metal5 sheet, which CF's Metal5 tab takes to VSS.
- Each top plate has a TopMetal1 tab onto a via stack below the capacitors, and Metal3 drops from the stacks to Metal2 tracks. CV5's tab is a lead that runs down the right of CV4, 1.7 um from its plate. VL4 and VL5 use the rows of the VSS and FC tracks to the right of them, and Metal3 spines join them to the inverters' supply tracks.

The rule script gives at most 12.85 um from N+ Activ to a substrate tie, and no space beside a wide line below twice the required value.

Every port is a Metal3 pin on the bottom edge, 3 um long. Positions are from the lower left corner of the block. The capacitors did not move them.

| Port | x (um) | Width (um) |
|---|---|---|
| OUT | 40.43 to 41.03 | 0.6 |
| VSS | 51.77 to 52.77 | 1.0 |
| FWD | 55.97 to 56.57 | 0.6 |
| VREF | 65.31 to 65.91 | 0.6 |
| PBIAS | 73.67 to 74.27 | 0.6 |
| VIN | 78.12 to 79.12 | 1.0 |
| PG | 84.58 to 85.18 | 0.6 |

## Figures

Every figure below comes from `signoff/ldo_ready.toml`, whose simulator options include `chgtol=1e-16` (see below). The extracted figures are from the sign-off run `signoff run signoff/ldo_ready.toml`, which passed DRC, LVS and both rows with CV4 and CV5 drawn. The schematic figures are from `signoff sim signoff/ldo_ready.toml ready_block --schematic` at the same corners and bias currents.

The table gives `ready_block` at 2 uA into the bias diode. The rising threshold is the output level at which PG rises on a 1.8 mV/us ramp. The falling one includes the deglitch delay on the same ramp.

| Corner | Rising threshold | Falling threshold | Deglitch | Recovery | VIN current | Output current |
|---|---|---|---|---|---|---|
| tt | 90.69 / 90.87 % | 89.10 / 88.91 % | 6.13 / 6.53 us | 0.54 / 0.69 us | 0.780 uA | 1.173 uA |
| ss_hot | 90.67 / 90.87 % | 88.91 / 88.70 % | 7.06 / 7.50 us | 0.54 / 0.70 us | 0.765 uA | 1.181 uA |
| ss_cold | 90.65 / 90.81 % | 89.08 / 88.89 % | 6.49 / 6.88 us | 0.51 / 0.64 us | 0.790 uA | 0.807 uA |
| ff_cold | 90.67 / 90.84 % | 89.26 / 89.09 % | 5.29 / 5.63 us | 0.53 / 0.66 us | 0.795 uA | 1.344 uA |
| ff_hot | 90.63 / 90.81 % | 89.09 / 88.90 % | 5.78 / 6.16 us | 0.53 / 0.67 us | 0.767 uA | 1.966 uA |

Each pair of figures is schematic / extracted. The currents are the same in both. The deglitch is timed from the middle of a 1 us step from 1.2 V to 0.9 V to PG below half the supply, and the recovery from the middle of the step back. Extraction raises the rising threshold by 0.16 to 0.20 % and the recovery by 0.13 to 0.16 us, which we did not trace further.

Over 1.5, 2 and 2.5 uA of bias, the extracted deglitch (`ready_deglitch`, 3 to 12 us) runs from 4.57 us (ff_cold, 2.5 uA) to 9.89 us (ss_hot, 1.5 uA), and the schematic one from 4.27 to 9.35 us. That is above the 2 us of undershoot at 87 % that a load step gives at ss_hot, and short enough for READY to fall within 20 us of a short. A 2 us dip to 87 % left PG at 0.99994 of the supply or more in all 15 extracted cases.

With 20 mismatch samples at every corner, the extracted `ready_threshold` (88.5 to 93 %) has a sigma of 0.43 to 0.44 % at each corner and a mean of 90.82 to 90.88 %, and the samples lie from 89.88 % (ff_hot, sample 7) to 91.59 % (tt, sample 1). `signoff sim signoff/ldo_ready.toml ready_threshold --schematic` gave a sigma of 0.43 % at tt (89.97 to 91.57 %) and 0.42 % at ss_cold (89.94 to 91.51 %). The block therefore trips within about 89.5 to 92.2 % at 3 sigma, inside the 86.6 to 94 % planned.

With VIN, FWD and the bias at 0 and the output held at 1.2 V, the extracted output current is 0.12 nA at ff_hot, 0.011 nA at ss_hot and below 0.1 pA at the cold corners and tt (`open_na`).

Scratch runs of the extracted block alone, at the five corners, cut the bias line with a PMOS like the enable block's XMBC. The VIN current with the bias cut stayed at or below 0.47 nA (ff_hot), with the output at 1.2 V, shorted at 20 mV, or discharged after the cut, and in the operating point that starts cut. With the output shorted at 20 mV before the bias was released, PG fell 5.5 to 7.4 us after the release or was low already. The enable block's hold and soft-start last about 3 us and 8 us at 2 uA of bias, so PG is low before the soft-start ends. These runs were made on the layout without CV4 and CV5 and were not repeated.

## Failures and fixes

- The divider takes 1.97 uA from the output at ff_hot, where rhigh is lowest, so the block draws 2.73 uA there against about 2.5 uA aimed for. We kept the divider at about 1 Mohm, because the current comes from the output and the regulator's ground current has ample room. A 1.2 Mohm divider would bring ff_hot to about 2.4 uA at 2 uA of bias.
- The first threshold deck started with the output at 1.0 V. In the sign-off run one mismatch sample (ss_cold, sample 6) solved its operating point only through ngspice's transient fallback. The deck now starts at 1.2 V, where every operating point solves directly, and drops to 1.0 V before the ramp. The 20 samples at ss_cold then solved without the fallback and gave the same spread.
- With CV4 and CV5 drawn, one extracted sample of `ready_threshold` (ss_cold, sample 1) stopped on a timestep too small (node PBIAS) where PG rises, as FO and both inverter supplies switch within a few nanoseconds. The schematic solved the same sample. The configuration now sets `chgtol=1e-16`, as the regulator's does, and all 100 samples solve. `gmin=1e-13` or `trtol=1` also passed that sample, and `maxord=2` and `reltol=1e-5` did not.
- In `ready_block` at ss_cold and 2 uA, the operating points before the threshold ramp and before the dip solve on the extracted block only through ngspice's transient fallback, which the sign-off run notes. The schematic solves them directly, and the extracted figures there differ from the schematic's by as much as at the other corners. `itl1=1000` left one fallback. `rshunt=1e12` removed both but raised `open_na` at ss_cold from 1.4 fA to 52 pA, so it was not taken.

## Not run

The regulator's configuration (`signoff/ldo.toml`) was not run with this layout, so the regulator rows that depend on PG (`ready_delay`, `ready_fall`, `ready_error`, `en_glitch_ready`) have no figures from it here. The macro was not built either. `layout/ldo.py` stops where a VSS wire of ldo_cout (x 29.6 to 51.6 um) lands 0.17 um from this block's VSS pin, with the pins as they were before CV4 and CV5 too.
