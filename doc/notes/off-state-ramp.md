# Off-state on a supply ramp

## Failure

With EN low and VIN ramped from 0 to 3.6 V in 10 us (`off_during_ramp`, limit 0.1 V), the output of the landed macro rose to 0.108 V at ss with bcs passives, hot, and to 0.122 V at sf_cold and 0.121 V at sf_hot (finding DR34 of the review of the macro). At the five corners the row was met by 0.15 mV.

## Cause

Between about 0.3 and 0.9 V of VIN no NMOS of the enable block is up at slow NMOS, and M11 has already released HOLD_N because the bias sink holds PBIAS low. The pass gate then sits a few hundred millivolts under VIN while the fast-PMOS pass device conducts. Once the hold comes up, the gate catches up with VIN by about 0.7 V within a microsecond, and Cc1 (16 pF) couples that step onto the output, which the discharge at that VIN cannot sink.

## Fix

The hold now acts from the PMOS side:

- XMGH pulls the gate to the local rail while HOLDB is low. HOLDB has 25 um of MIM to VSS, so it stays low from the first millivolt of a ramp until the delay logic is up. At 64 um it still let the gate lag VIN by 0.4 V at 0.54 V of VIN (ss_hot). It is now 256 um in 32 fingers, which costs no area that matters and only its overlap capacitance on the gate.
- The discharge has a strong path (XMDF, XMDE, XMDIS) that acts only while the output is below about 0.6 V. Its enable LOWV follows HOLD through XCLV. With XCLV at 10 um and XMLP at 0.5/20 um, LOWV lagged HOLD by 0.19 V at the peak (ss_hot). XCLV is now 25 um and XMLP 2/8 um.
- XMDF, the reverse switch in series with the discharge, is 96 um. At 48 um it dropped 41 mV of the output at the peak (sf_hot).

## Results

Scratch runs of `off_ramp` on the schematic, 3.6 V (10 us ramp, then 1 us ramp):

| Corner | Before | XCLV 25 um, XMLP 2/8 um | and XMGH 256 um | and XMDF 96 um |
|---|---|---|---|---|
| tt | 0.092, 0.093 V | 0.061, 0.071 V | 0.062, 0.073 V | 0.062, 0.069 V |
| ss_hot | 0.103, 0.107 V | 0.083, 0.091 V | 0.082, 0.088 V | 0.079, 0.084 V |
| ff_hot | 0.090, 0.109 V | 0.076, 0.091 V | 0.072, 0.087 V | 0.070, 0.085 V |
| sf_hot | 0.103, 0.115 V | 0.092, 0.098 V | 0.086, 0.093 V | 0.085, 0.090 V |
| sf_cold | 0.098, 0.093 V | 0.057, 0.065 V | 0.062, 0.071 V | 0.061, 0.068 V |
| ssb_hot_hi | 0.102, 0.121 V | 0.080, 0.098 V | 0.079, 0.097 V | 0.078, 0.094 V |

The last column is the design. Two further changes did nothing for the peak and were dropped: XMEA at 4 um, which pulls the EA output down harder while HOLD is up (sf_hot 0.0914 V against 0.0915 V), and XMDE at 96 um (sf_hot 0.0929 V against 0.0928 V).

The figures of the drawn design at the five corners are in the table of design-review findings. `make crossings` now runs `off_ramp` at the twelve crossings, but it was not run on the drawn design; the three crossings above (schematic) are the only ones run with the final sizes.
