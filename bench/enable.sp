LDO EN thresholds and EN input current
.include ../ip/ldo.spice

.param ensupply={vdd} enlevel={vdd} enramp=0
.param ibias=2u

* SUPPLY AND REFERENCES
VSUP SUP 0 {ensupply}
RSUP SUP VIN 0.5
VREFSRC REFSRC 0 0.5
RREF REFSRC VREF 10k
BBIAS IBIAS 0 I={ibias}*tanh(max(v(IBIAS),0)/0.1)   ; bias sink that loses its current near ground
RBIAS IBIAS 0 100meg

* ENABLE
* enramp = 1 moves EN from 1.2 V to 0 and back at 6 mV/us, slow against the receiver and the bias line,
* starting in regulation. Otherwise EN sits at enlevel from a stiff source, so its current is the pin's own.
VENSRC ENSRC 0 PWL(0 {enramp ? 1.2 : enlevel} 10u {enramp ? 1.2 : enlevel} 210u {enramp ? 0 : enlevel} 230u {enramp ? 0 : enlevel} 430u {enramp ? 1.2 : enlevel})
REN ENSRC EN 1

* LOAD
ILOAD VOUT 0 50u
RLOAD VOUT 0 10meg

XDUT VIN 0 VREF IBIAS EN VOUT READY ldo

* At ff_cold, 3.6 V the default sparse solver stopped with a timestep too small as EN fell past
* the off threshold; KLU carries the same transient through.
.option klu

.control
set num_threads=1
* Where Newton fails, the operating point comes from 40 us of start-up from full supplies,
* which covers the wake-up and the soft-start (design note on operating points).
optran 1 1 1 100n 40u 0
save v(EN) v(IBIAS) v(VIN) i(VENSRC)

* THRESHOLDS
* The receiver releases the bias line as it turns the regulator on, so the IBIAS pin falls from VIN
* to one diode below it. The trip is read where the pin crosses 0.4 V below VIN.
alterparam enramp=1
reset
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

* INPUT CURRENT
* EN at VIN; EN at 3.6 V with VIN at 2.7 V; EN at 1.2 V with no supply
alterparam enramp=0
alterparam ensupply={vdd}
alterparam enlevel={vdd}
reset
tran 50n 40u
meas tran current avg i(VENSRC) from=30u to=40u
let current_ua = -current*1e6
echo "en_current_ua = $&current_ua"

alterparam ensupply=2.7
alterparam enlevel=3.6
reset
tran 50n 40u
meas tran current avg i(VENSRC) from=30u to=40u
let current_ua = -current*1e6
echo "en_current_ua = $&current_ua"

alterparam ensupply=0
alterparam enlevel=1.2
reset
tran 50n 40u
meas tran current avg i(VENSRC) from=30u to=40u
let current_ua = -current*1e6
echo "en_current_ua = $&current_ua"
.endc
.end
