# Load-step undershoot at ss_hot

All figures here are from the schematic, in `signoff sim signoff/ldo.toml load_step` and `loop` at the corner named, and the gm/ID values from `sizing/size.py`.

## Failure

With a 400 um pass device the 50 uA to 5 mA step undershot by 201.7 mV at ss_hot against the 200 mV limit (140.7 mV at tt). The minimum came 0.2 us into the 1 us edge, while the load was still near 1 mA.

## Cause

The dip is set by the loop bandwidth at light load, before the loop has moved the gate, and not by slewing (the EA output moved at 0.7 V/us, the gate at about 1 V/us). At 50 uA the outer crossover at ss_hot was 629 kHz with 49 degrees, limited by the output pole gm_p/(2 pi C_out). The pass device ran at gm/ID 12.8 there.

## Fix

The pass device was widened to 800 um (80 fingers of 10 um at L = 0.5 um). It runs at gm/ID 19 at 90 uA at tt and 14.7 at ss_hot, so the light-load output pole and the crossover both moved up. Undershoot at ss_hot fell to 160.2 mV and the outer margin at 50 uA rose from 49.3 to 52.7 degrees. The gate load grew from 0.47 pF to 0.83 pF at 50 uA, small against Cc1. An intermediate 600 um gave 174.6 mV.
