LDO DC, output at 50 uA and 5 mA by operating points
.include ../ip/ldo.spice

* The 5 mA operating point of one mismatch sample at ff_cold, 3.6 V found no solution through
* gmin or source stepping. 1e12 ohm from every node to ground (3.6 pA at most) lets it converge.
.option rshunt=1e12

* With the reverse comparator and READY's divider in place, 8 of 40 mismatch samples at ff_cold
* found no operating point with the default sparse solver (NaN in the rhigh divider models through
* every homotopy). KLU's pivoting converges on all of them.
.option klu

* SUPPLY AND REFERENCES
VSUP SUP 0 {vdd}
RSUP SUP VIN 0.5
VREFSRC REFSRC 0 0.5
RREF REFSRC VREF 10k
.param ibias=2u
BBIAS IBIAS 0 I={ibias}*tanh(max(v(IBIAS),0)/0.1)   ; bias sink that loses its current near ground
RBIAS IBIAS 0 100meg

* LOAD
VLSET LSET 0 50u
BLOAD VOUT 0 I=v(LSET)*tanh(max(v(VOUT),0)/0.1)
RLOAD VOUT 0 10meg

XDUT VIN 0 VREF IBIAS VIN VOUT READY ldo

.control
set num_threads=1
save v(VOUT) v(IBIAS)

* LIGHT LOAD
op
let v_light = v(VOUT)
echo "vout_v = $&v_light"

* The bias sink must keep its 2 uA at this voltage, one Vsg of M1 under VIN.
let bias_pin = v(IBIAS)
echo "ibias_pin_v = $&bias_pin"

* HEAVY LOAD
* Reached by a sweep up from the light load, each point starting from the last. A fresh operating
* point of one mismatch sample at ss_cold, 2.7 V found no solution by gmin or source stepping, and
* the transient fallback stopped at 0.79 V while the sweep gives 1.19 V.
dc VLSET 50u 5m 50u
let v_heavy = v(VOUT)[length(v(VOUT))-1]
echo "vout_v = $&v_heavy"
.endc
.end
