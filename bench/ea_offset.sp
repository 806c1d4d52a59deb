EA input offset with the output at the mirror diode voltage
.include ../ip/ldo_ea.spice
.include ../ip/ldo_bias.spice

* SUPPLY AND BIAS
* The mirror reference is ldo_bias itself, so the tail and shunt currents are those of the regulator.
VSUP SUP 0 {vdd}
RSUP SUP VIN 0.5
BBIAS PBIAS 0 I=2u*tanh(max(v(PBIAS),0)/0.1)   ; 2 uA sink that loses its current near ground
RBIAS PBIAS 0 100meg
XBIAS VIN PBIAS ldo_bias

* INPUTS
VREFSRC REFSRC 0 0.5
RREF REFSRC INP 10k
VFB INN 0 0.5

* SS at VIN holds M2B off, as in regulation
XDUT VIN 0 PBIAS INP INN EAOUT VIN ldo_ea

.control
set num_threads=1
save v(EAOUT) v(XDUT.DIODE)

* BALANCE
* The gain stage's M6 runs at M4's current density, so its gate sits at the mirror diode voltage.
* The offset is FB minus VREF where the EA output reaches that voltage.
dc VFB 0.47 0.53 20u
meas dc fb_balance when v(EAOUT)=v(XDUT.DIODE)
let offset = 1000*(fb_balance - 0.5)
echo "offset_mv = $&offset"
.endc
.end
