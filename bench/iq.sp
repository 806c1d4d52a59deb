LDO ground current at 50 uA and 5 mA
.include ../ip/ldo.spice

* SUPPLY AND REFERENCES
VSUP SUP 0 {vdd}
RSUP SUP VIN 0.5
VREFSRC REFSRC 0 0.5
RREF REFSRC VREF 10k
.param ibias=2u
BBIAS IBIAS 0 I={ibias}*tanh(max(v(IBIAS),0)/0.1)   ; bias sink that loses its current near ground
RBIAS IBIAS 0 100meg

* LOAD
VLSET LSET 0 PWL(0 50u 40u 50u 41u 5m)
VLOADMETER VOUT LOAD 0
BLOAD LOAD 0 I=v(LSET)*tanh(max(v(LOAD),0)/0.1)
RLOAD LOAD 0 10meg

XDUT VIN 0 VREF IBIAS VIN VOUT READY ldo

.control
set num_threads=1
* Where Newton fails, the operating point comes from 40 us of start-up from full supplies,
* which covers the wake-up and the soft-start (design note on operating points).
optran 1 1 1 100n 40u 0
save v(VOUT) i(VSUP) i(VLOADMETER)
tran 10n 80u

* Input current flows out of the supply's positive node, so i(VSUP) is negative
let ground = -i(VSUP) - i(VLOADMETER)
meas tran ground_light avg ground from=30u to=40u
meas tran ground_heavy avg ground from=70u to=80u
meas tran load_light avg i(VLOADMETER) from=30u to=40u
meas tran load_heavy avg i(VLOADMETER) from=70u to=80u
let light_ua = ground_light*1e6
let heavy_ua = ground_heavy*1e6
echo "ignd_ua = $&light_ua"
echo "ignd_ua = $&heavy_ua"
.endc
.end
