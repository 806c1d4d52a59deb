* Two leaves joined by A, with an estimate of 30 fF on A and none on GATE
.subckt ldo_core VIN VSS VOUT PASSOUT A GATE
XONE VIN A GATE one
XTWO VSS A PASSOUT two
.ends ldo_core

.subckt ldo_open VIN VSS VOUT PASSOUT
XCORE VIN VSS VOUT PASSOUT A GATE ldo_core
XWA A VSS cparasitic c={30f+cextra}
.ends ldo_open

.subckt ldo VIN VSS VOUT
XCORE VIN VSS VOUT VOUT A GATE ldo_core
.ends ldo
