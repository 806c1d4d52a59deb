# Reverse comparator

## Design

`ldo_reverse` compares VOUT with VIN in a common-gate pair powered from the well node VB. MCA is a diode at VIN and MCB, eight times MCA, has its source at VOUT. Two matched long sinks, gated by VOUT, bias them. While forward, MLB doubles the sink at NB, so MCB outruns it only once VOUT is within about n Vt ln(4) of VIN. In reverse MLB lets go, which gives the hysteresis. The flag FWDB drives the well switches (MWI from VIN, MWO from VOUT), the local rail of the gate's pull-ups (MRL), the gate's pull to VOUT (MGP) and, through FWD in the VIN domain, the discharge switch and the feet of both dividers.

## Failures and fixes

- A cross-coupled well selector leaves VB floating while VIN and VOUT differ by less than a threshold (finding DR37), so the comparator was chosen from the start.
- The first comparator had a second copy of MCB (MCH) switched in by FWDB for the hysteresis, as well as MLB. Both acted in the same direction and pulled the trip to 10.5 to 24.8 mV of VIN less VOUT on the extracted block, short of the 40 to 50 mV intended. MCH and its switch were removed and MCA halved to 10 um, so that MLB alone sets the hysteresis. The extracted block now trips at 25.1 to 49.1 mV with 21.2 to 33.2 mV of hysteresis (`signoff run signoff/ldo_reverse.toml`, five corners). The trip rises with temperature, as n Vt does.
- MWI and MRL were once gated by VOUT instead of REV, so that they would conduct before the flag logic is up on a supply ramp. In a scratch run of the regulator this left a state with the pass device off and VOUT near VIN that held itself, so they are gated by REV again. XCREV (25 um of MIM to VSS) and XCFWD hold REV low and FWDB at VB on a ramp instead.

## Results

`reverse_current` and `handover` of `signoff/ldo.toml`, and the block's own rows, are in the table of design-review findings with the runs that made them.
