# Output without bias current

## Failure

With IBIAS absent during a 10 us supply ramp the output rose to 2.08 to 2.73 V, and with IBIAS arriving 5 us after the ramp to 1.48 to 2.50 V at 5 mA (finding DR13 of the review of the first circuit). The own row `startup_no_bias` was a listed miss.

## Cause

Without bias, PBIAS follows VIN, so M7 and the EA tail are off. M6 still holds some charge, the gate falls with the output through Cc1, and the pass device turns on.

## Fix

`ldo_gain` holds the pass gate at VIN whenever the bias current is absent:

- M13, a short PMOS from VIN to the gate, conducts while HOLD_N is low.
- M12A and M12B, two long NMOS in series with their gates at VIN, pull HOLD_N low with 0.5 to 2.2 uA.
- M11, a mirror of four units from PBIAS, carries 8 uA once the bias flows, lifts HOLD_N to VIN and turns M13 off.

HOLD_N is the node that a later power-down will drive. In regulation HOLD_N sits within 8 mV of VIN (2.693 V at ff_hot, 2.7 V, 50 uA on the schematic), so M13 is off.

- `startup_no_bias`: 0.645 V worst over the corners and crossings at 3.3 V on the schematic (`make crossings VIEW=--schematic`), met.
- `startup` order 4 (VREF from t = 0, IBIAS absent until 15 us and full at 16 us): 1.314 V worst on the schematic (ssb_hot, 50 uA, same run), below the 1.4 V of `startup_peak`.
