Gain stage transfer from EAOUT to GATE with the pass gate as its load
.include @header@
.include @netlist@
.param cextra=0

* SUPPLY AND BIAS
VSUP VIN 0 {vdd}
BBIAS IBIAS 0 I=2u*tanh(max(v(IBIAS),0)/0.1)
RBIAS IBIAS 0 100meg
XBIAS VIN IBIAS ldo_bias
@wire IBIAS@

* GAIN STAGE WITH ITS LOAD
VEA EAOUT 0 0.8
XGAIN VIN 0 IBIAS EAOUT GATE HOLD_N VIN VIN ldo_gain
@wire GATE@
XPASS VIN 0 GATE PASSOUT PASSOUT 0 VIN ldo_pass
VOUT PASSOUT 0 1.2

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(GATE)
dc VEA 0.2 1.8 0.5m
wrdata gain_dc.dat v(GATE)
.endc
.end
