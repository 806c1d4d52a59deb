EN thresholds of the enable block alone

* SUPPLY AND REFERENCES
VSUP VIN 0 {vdd}
XBIAS VIN IBIAS ldo_bias
IBIAS IBIAS 0 2u
VREFSRC REFSRC 0 0.5
RREF REFSRC VREF 10k

* ENABLE
* EN falls from 1.2 V to 0 and rises back at 6 mV/us, slow against the receiver and the filter.
VENSRC ENSRC 0 PWL(0 1.2 10u 1.2 210u 0 230u 0 430u 1.2)
REN ENSRC EN 1k

* LOADS
* Resistors in place of the gain stage, the EA and the output keep every driven port defined.
RGATE GATE 0 1meg
RHOLD HOLD_N VIN 1meg
REAOUT EAOUT VIN 1meg
RVOUT VOUT VIN 1meg
CREADY READY 0 100f

* REVERSE BLOCKING AND READY INPUTS
* Forward operation: the local rail and the well at VIN, the forward flag and the output comparator high.
RRAIL RAIL VIN 10
RVB VB VIN 10
RFWD FWD VIN 1k
RPG PG VIN 1k

XDUT VIN 0 EN IBIAS VREF SS HOLD_N GATE EAOUT VOUT READY RAIL VB FWD PG ldo_enable

.control
set num_threads=1
save v(EN) v(IBIAS) v(VIN)

* The bias cut lifts IBIAS to VIN while the block is off, and the mirror diode holds it one
* diode below VIN while it is on. The trip is read where IBIAS crosses 0.4 V below VIN.
tran 50n 440u
let release = v(VIN) - v(IBIAS)
meas tran t_off when release=0.4 fall=1
meas tran t_on when release=0.4 rise=1
meas tran en_on find v(EN) at=t_on
meas tran en_off find v(EN) at=t_off
let hysteresis = (en_on - en_off)*1000
echo "en_on_v = $&en_on"
echo "en_off_v = $&en_off"
echo "en_hysteresis_mv = $&hysteresis"
.endc
.end
