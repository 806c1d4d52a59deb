EA transfer from FB to EAOUT with the gain stage as its load
.include @header@
.include @netlist@
.param cextra=0

* SUPPLY AND BIAS
VSUP VIN 0 {vdd}
BBIAS IBIAS 0 I=2u*tanh(max(v(IBIAS),0)/0.1)
RBIAS IBIAS 0 100meg
XBIAS VIN IBIAS ldo_bias
@wire IBIAS@

* REFERENCE AND FEEDBACK
VREFSRC REFSRC 0 0.5
RREF REFSRC VREF 10k
VFB FB 0 0.5

* EA WITH ITS LOADS
XEA VIN 0 IBIAS VREF FB EAOUT VIN ldo_ea
@wire EAOUT@
XGAIN VIN 0 IBIAS EAOUT GATE HOLD_N VIN VIN ldo_gain
XPASS VIN 0 GATE PASSOUT PASSOUT 0 VIN ldo_pass
VOUT PASSOUT 0 1.2

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(EAOUT)
dc VFB 0.48 0.52 10u
wrdata ea_dc.dat v(EAOUT)
.endc
.end
