* Regulator top level without wire loads
.subckt ldo_open VIN VSS VREF IBIAS EN VOUT READY PASSOUT SENSE cextra=0
XBIAS VIN IBIAS ldo_bias
XEA VIN VSS IBIAS VREF FB EAOUT SS ldo_ea
XGAIN VIN VSS IBIAS EAOUT GATE HOLD_N ldo_gain
XPASS VIN VSS GATE PASSOUT VOUT ldo_pass
XDIV SENSE FB VSS ldo_divider
XCOUT VOUT VSS ldo_cout
XEN VIN VSS EN IBIAS VREF SS HOLD_N GATE EAOUT VOUT READY ldo_enable
.ends ldo_open
