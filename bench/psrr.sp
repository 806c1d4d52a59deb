LDO PSRR from the supply to the output at 5 mA
.include ../ip/ldo.spice

* SUPPLY AND REFERENCES
VSUP SUP 0 DC {vdd} AC 1
RSUP SUP VIN 0.5
VREFSRC REFSRC 0 0.5
RREF REFSRC VREF 10k
.param ibias=2u
BBIAS IBIAS 0 I={ibias}*tanh(max(v(IBIAS),0)/0.1)   ; bias sink that loses its current near ground
RBIAS IBIAS 0 100meg

* LOAD
VLSET LSET 0 5m
BLOAD VOUT 0 I=v(LSET)*tanh(max(v(VOUT),0)/0.1)
RLOAD VOUT 0 10meg

XDUT VIN 0 VREF IBIAS VIN VOUT READY ldo

.control
set num_threads=1
* Where Newton fails, the operating point comes from 40 us of start-up from full supplies,
* which covers the wake-up and the soft-start (design note on operating points).
optran 1 1 1 100n 40u 0
set wr_singlescale
set wr_vecnames
save v(VIN) v(VOUT)
op
let vout_op = v(VOUT)
echo "vout_op_v = $&vout_op"

* Ratio taken against the input pin, after the source resistance
ac dec 20 100 100meg
let rejection = -db(v(VOUT)/v(VIN))
meas ac rejection_1k find rejection at=1k
meas ac rejection_10k find rejection at=10k
meas ac rejection_100k find rejection at=100k
meas ac rejection_1meg find rejection at=1meg
echo "psrr_1k_db = $&rejection_1k"
echo "psrr_db = $&rejection_10k"
echo "psrr_100k_db = $&rejection_100k"
echo "psrr_1meg_db = $&rejection_1meg"
wrdata psrr.dat rejection
.endc
.end
