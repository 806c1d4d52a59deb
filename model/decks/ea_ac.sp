EA admittances and input noise at the regulator's operating point
.include @header@
.include @netlist@
.param cextra=0 v_fb=0.5 v_ea=0.8

* SUPPLY AND BIAS
VSUP VIN 0 DC {vdd} AC 0
BBIAS IBIAS 0 I=2u*tanh(max(v(IBIAS),0)/0.1)
RBIAS IBIAS 0 100meg
XBIAS VIN IBIAS ldo_bias
@wire IBIAS@

* REFERENCE
VREFSRC REFSRC 0 0.5
RREF REFSRC VREF 10k

* ADMITTANCES, FB AND EAOUT HELD
VFB FB 0 DC {v_fb} AC 0
VEA EAOUT 0 DC {v_ea} AC 0
XEA VIN 0 IBIAS VREF FB EAOUT VIN ldo_ea
@wire EAOUT@

* NOISE, EAOUT FED THROUGH A CHOKE SO THAT IT IS OPEN IN AC
VFBN FBN 0 DC {v_fb} AC 0
VEAN EAN_FEED 0 {v_ea}
LEAN EAN_FEED EAN 1e9
XEAN VIN 0 IBIAS VREF FBN EAN VIN ldo_ea

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* DRIVE FB
alter @VFB[acmag] = 1
ac dec 10 10 100meg
let y_af = -i(VEA)
let y_ff = -i(VFB)
wrdata ea_fb.dat y_af y_ff
alter @VFB[acmag] = 0

* DRIVE EAOUT
alter @VEA[acmag] = 1
ac dec 10 10 100meg
let y_aa = -i(VEA)
wrdata ea_out.dat y_aa
alter @VEA[acmag] = 0

* DRIVE VIN
alter @VSUP[acmag] = 1
ac dec 10 10 100meg
let y_av = -i(VEA)
wrdata ea_vin.dat y_av
alter @VSUP[acmag] = 0

* INPUT-REFERRED NOISE
noise v(EAN) VFBN dec 10 1k 10meg
setplot previous
wrdata ea_noise.dat inoise_spectrum
.endc
.end
