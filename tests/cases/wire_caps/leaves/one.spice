* one, extracted
.subckt one VIN P G
Cw0 P VIN 10f
Cw1 G VIN 5e-15
.ends
