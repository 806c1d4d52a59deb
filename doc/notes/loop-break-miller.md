# Loop break at the pass drain missed the Miller loop

The figures are from the schematic, in `signoff sim signoff/ldo.toml loop --corner tt`.

## Failure

The first `loop` testbench opened the loop at the output port of `ldo_pass`, with Cc1 inside the cell on the same side of the break as the pass drain. Both breaks then read the same margins (50.5 and 50.6 degrees at tt and 50 uA, 91 degrees at 5 mA). The every-loop reading was only the outer loop again.

## Cause

The Miller loop (gate, pass device, output, Cc1) closed on the driving side of the probe. The drain current crossed the probe into the output capacitor and the output voltage came back through the same probe, which Tian's method treats as loading and not as a loop through the break.

## Fix

`ldo_pass` got a fourth port, MILLER, for the bottom plate of Cc1. The top level ties MILLER and the pass drain to VOUT, and `ldo_open` brings the pass drain out alone as PASSOUT. The break between PASSOUT and VOUT is now crossed by every loop.

With the pass device opened, Cc1 is left as a positive feedforward loop (gate, Cc1, output, divider, error amplifier, M6, gate). The return ratio at that break therefore has right-half-plane poles, and its phase rises from 0 to about +230 degrees at the crossing. The margin extraction counts each turn of the phase up through +180 degrees while |T| > 1 as an encirclement of -1 and reads the margin from there. A test with two right-half-plane poles and a known closed-loop-stable answer covers it.
