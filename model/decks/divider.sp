Divider with Cf2: ratio, admittances and noise at the output voltage
.include @header@
.include @netlist@
.param cextra=0 v_out=1.2 v_fb=0.5

* RATIO AND NOISE, FB LOADED BY THE EA INPUT ONLY
VOUTA SENSEA 0 DC {v_out} AC 0
VFWD FWD 0 {vdd}
XDIVA SENSEA FBA 0 FWD ldo_divider

* ADMITTANCES, BOTH PORTS HELD
VOUTB SENSEB 0 DC {v_out} AC 0
VFBB FB 0 DC {v_fb} AC 0
XDIVB SENSEB FB 0 FWD ldo_divider
@wire FB@

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let beta = v(FBA)/v(SENSEA)
let i_div = -i(VOUTA)
wrdata divider_op.dat beta i_div

* DRIVE OUT, THEN FB
alter @VOUTB[acmag] = 1
ac dec 10 10 100meg
let y_fo = -i(VFBB)
let y_oo = -i(VOUTB)
wrdata divider_out.dat y_fo y_oo
alter @VOUTB[acmag] = 0
alter @VFBB[acmag] = 1
ac dec 10 10 100meg
let y_ff = -i(VFBB)
wrdata divider_fb.dat y_ff

* OPEN-CIRCUIT NOISE AT FB
noise v(FBA) VOUTA dec 10 1k 10meg
setplot previous
wrdata divider_noise.dat onoise_spectrum
.endc
.end
