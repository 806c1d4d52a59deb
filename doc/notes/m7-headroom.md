# Headroom of the gain-stage load

## Failure

At ff_hot, 2.7 V and 50 uA the load M7 of the gain stage sat at the edge of triode (vds 0.437 V against vdsat 0.419 V), and the stage's gain fell from about 230 to about 26 (finding DR15 of the review of the first circuit).

## Cause

M7's vds is the pass device's |Vgs| at 50 uA, which is lowest at ff_hot, and nothing in the gain stage can raise it. M7 was a mirror of the bias diode at a high current density.

## Fix

The mirror unit was made wider for the same current: the bias diode M1 is 16 um by 4 um in two fingers for 2 uA, and M7 is ten such units (160 um, 20 fingers) for 20 uA. M8, M10 and M11 are whole multiples of the same unit, so the ratios of the bias currents did not change.

At ff_hot, 2.7 V, 50 uA on the schematic (operating point of the `loop` deck at the outer break, from `make crossings VIEW=--schematic`), M7 has vds 0.437 V and vdss 0.207 V, 0.231 V above saturation. gm6 is 108 uS, gds6 0.23 uS and gds7 0.19 uS, a gain of about 257.
