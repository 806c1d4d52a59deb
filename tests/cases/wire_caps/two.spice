.subckt two VSS Q OUT
.ends two
