* Regulator top level without wire loads
.subckt ldo_open VIN VSS VREF IBIAS VOUT PASSOUT SENSE cextra=0
XBIAS VIN IBIAS ldo_bias
XEA VIN VSS IBIAS VREF FB EAOUT VIN ldo_ea
XGAIN VIN VSS IBIAS EAOUT GATE ldo_gain
XPASS VIN VSS GATE PASSOUT VOUT ldo_pass
XDIV SENSE FB VSS ldo_divider
XCOUT VOUT VSS ldo_cout
.ends ldo_open
