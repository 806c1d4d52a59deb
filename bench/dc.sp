LDO DC, output at 50 uA and 5 mA by operating points
.include ../ip/ldo.spice

* The 5 mA operating point of one mismatch sample at ff_cold, 3.6 V found no solution through
* gmin or source stepping. 1e12 ohm from every node to ground (3.6 pA at most) lets it converge.
.option rshunt=1e12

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

* ngspice falls back on a transient operating point once gmin and source stepping fail, and by
* default that runs 10 us, which ends inside the wake-up delay. With the protections in place 3 of
* 40 mismatch samples at ff_cold went that way and read 0.96 to 1.10 V with no warning. 100 us
* covers the wake-up and the soft-start, and the same samples then read what their sweeps give.
optran 1 1 1 100n 100u 0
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
