* ldo, extracted
.subckt ldo VIN VSS VOUT
Cw0 a VIN 10f
Cw1 a VSS 60f
Cw2 gate VIN 5f
Cw3 gate VSS 1e-14
Cw4 VOUT VSS 150f
.ends
