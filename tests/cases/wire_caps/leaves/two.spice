* two, extracted
.subckt two VSS Q OUT
Cw0 Q VSS 0.02p
Cw1 OUT VSS 100f
.ends
