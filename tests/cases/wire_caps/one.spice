.subckt one VIN P G
.ends one
