LDO READY with the output shorted through 1 ohm, before EN rises and in regulation
.include ../ip/ldo.spice
.param ibias=2u late=0

* SUPPLY AND REFERENCES
* The supply ramps up in 1 us, so that the operating point at 0 V is trivial. A full supply at
* the first time point sent some corners through every homotopy into a failed operating point.
VSUP SUP 0 PWL(0 0 1u {vdd})
RSUP SUP VIN 0.5
VREFSRC REFSRC 0 0.5
RREF REFSRC VREF 10k
BBIAS IBIAS 0 I={ibias}*tanh(max(v(IBIAS),0)/0.1)   ; bias sink that loses its current near ground
RBIAS IBIAS 0 100meg

* ENABLE
* 1.2 V logic through 1 kohm. Early short (late=0): EN rises at 20 us, the short lasts from
* 10 us to 70 us. Late short (late=1): EN is high from the start and the short comes at 100 us
* on 5 mA of load, until the end.
VENSRC ENSRC 0 PWL(0 {1.2*late} 20u {1.2*late} 20.1u 1.2)
REN ENSRC EN 1k

* SHORT AND LOAD
VSHORT SHORT 0 PWL(0 0 10u 0 10.1u {1-late} 70u {1-late} 70.1u 0 100u 0 100.1u {late})
BSHORT VOUT 0 I=v(VOUT)*v(SHORT)/1
BLOAD VOUT 0 I={5m*late}*tanh(max(v(VOUT),0)/0.1)
RLOAD VOUT 0 24k

XDUT VIN 0 VREF IBIAS EN VOUT READY ldo

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(VOUT) v(READY) v(VIN)

* EARLY SHORT
* READY's highest level while shorted, in % of the supply
alterparam late=0
reset
tran 20n 100u
wrdata ready_short_early.dat v(VOUT) v(READY)
meas tran v_supply avg v(VIN) from=5u to=100u
meas tran ready_high max v(READY) from=10.1u to=70u
let pct = 100*ready_high/v_supply
echo "ready_short_pct = $&pct"

* SHORT IN REGULATION
* Time from the short to READY below half the supply, then READY's highest level from 20 us
* after the short to the end
alterparam late=1
reset
tran 20n 200u
wrdata ready_short_late.dat v(VOUT) v(READY)
meas tran v_supply avg v(VIN) from=5u to=200u
let half = v_supply/2
meas tran ready_before min v(READY) from=80u to=100u
meas tran t_low when v(READY)=$&half fall=1 from=100u
let fall_us = (t_low - 100u)*1e6
echo "ready_short_fall_us = $&fall_us"
meas tran ready_high max v(READY) from=120u to=200u
let pct = 100*ready_high/v_supply
echo "ready_short_pct = $&pct"
let before_pct = 100*ready_before/v_supply
echo "ready_before_short_pct = $&before_pct"
.endc
.end
