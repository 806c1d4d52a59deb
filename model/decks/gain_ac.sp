Gain stage admittances and input noise at the regulator's operating point
.include @header@
.include @netlist@
.param cextra=0 v_ea=0.8 v_gate=2

* SUPPLY AND BIAS
VSUP VIN 0 DC {vdd} AC 0
BBIAS IBIAS 0 I=2u*tanh(max(v(IBIAS),0)/0.1)
RBIAS IBIAS 0 100meg
XBIAS VIN IBIAS ldo_bias
@wire IBIAS@

* ADMITTANCES, EAOUT AND GATE HELD
VEA EAOUT 0 DC {v_ea} AC 0
VGATE GATE 0 DC {v_gate} AC 0
XGAIN VIN 0 IBIAS EAOUT GATE HOLD_N VIN VIN ldo_gain
@wire GATE@

* NOISE, GATE FED THROUGH A CHOKE
VEAN EAN 0 DC {v_ea} AC 0
VGN GN_FEED 0 {v_gate}
LGN GN_FEED GN 1e9
XGAINN VIN 0 IBIAS EAN GN HOLD_NN VIN VIN ldo_gain

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* DRIVE EAOUT
alter @VEA[acmag] = 1
ac dec 10 10 100meg
let y_ga = -i(VGATE)
let y_aa = -i(VEA)
wrdata gain_in.dat y_ga y_aa
alter @VEA[acmag] = 0

* DRIVE GATE
alter @VGATE[acmag] = 1
ac dec 10 10 100meg
let y_gg = -i(VGATE)
let y_ag = -i(VEA)
wrdata gain_out.dat y_gg y_ag
alter @VGATE[acmag] = 0

* DRIVE VIN
alter @VSUP[acmag] = 1
ac dec 10 10 100meg
let y_gv = -i(VGATE)
wrdata gain_vin.dat y_gv
alter @VSUP[acmag] = 0

* INPUT-REFERRED NOISE
noise v(GN) VEAN dec 10 1k 10meg
setplot previous
wrdata gain_noise.dat inoise_spectrum
.endc
.end
