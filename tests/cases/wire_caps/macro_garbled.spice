* ldo, extracted
.subckt ldo VIN VSS VOUT
Cw0 a VIN ten_femto
.ends
