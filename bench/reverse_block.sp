Reverse-blocking block alone, flag trip and release on a slow input ramp, and reverse current

* OUTPUT
VHOLD VOUT 0 1.2

* INPUT
* Held at 1.5 V, down to 1.0 V in 1 ms, held, and back up in 1 ms. The comparator runs on
* 0.1 uA sinks, so a ramp of 5 mV/us already delays the trip by several millivolts.
VSUP SUP 0 PWL(0 1.5 20u 1.5 1020u 1.0 1040u 1.0 2040u 1.5 2060u 1.5)
RSUP SUP VIN 1

* LOADS
* The pass gate with its pull-down, the gain stage on RAIL and the
* NMOS feet on FWD. The RAIL sink loses its current near ground, so that it cannot pull the
* open rail below VSS in reverse.
CGATE GATE 0 20p
VGATEMETER GATE GATELOAD 0
RGATE GATELOAD 0 100k
CRAIL RAIL 0 1p
BRAIL RAIL 0 I=20u*tanh(max(v(RAIL),0)/0.1)
CFWD FWD 0 0.3p

XDUT VIN 0 VOUT GATE VB RAIL FWD ldo_reverse

.control
set num_threads=1
save v(VIN) v(FWD) i(VHOLD) i(VGATEMETER)

* TRIP AND RELEASE
tran 200n 2060u
let margin = v(VIN) - 1.2
let flag = v(FWD) - 0.5*v(VIN)
meas tran trip_v find margin when flag=0 fall=1
meas tran release_v find margin when flag=0 rise=1
let trip_mv = trip_v*1e3
let release_mv = release_v*1e3
let hysteresis_mv = release_mv - trip_mv
echo "trip_mv = $&trip_mv"
echo "release_mv = $&release_mv"
echo "hysteresis_mv = $&hysteresis_mv"

* The same ramps in 100 us each way
alter @VSUP[pwl] = [ 0 1.5 20u 1.5 120u 1.0 140u 1.0 240u 1.5 260u 1.5 ]
tran 50n 260u
let margin = v(VIN) - 1.2
let flag = v(FWD) - 0.5*v(VIN)
meas tran trip_fast_v find margin when flag=0 fall=1
meas tran release_fast_v find margin when flag=0 rise=1
let trip_fast_mv = trip_fast_v*1e3
let release_fast_mv = release_fast_v*1e3
echo "trip_fast_mv = $&trip_fast_mv"
echo "release_fast_mv = $&release_fast_mv"

* REVERSE CURRENT
* The input falls from 1.5 V to 0 in 10 us, and the current is averaged once settled. The part
* that flows through the gate pull-down of the bench is printed apart.
alter @VSUP[pwl] = [ 0 1.5 10u 1.5 20u 0 ]
tran 50n 80u
meas tran reverse avg i(VHOLD) from=60u to=80u
meas tran gate_load avg i(VGATEMETER) from=60u to=80u
let reverse_block_ua = -reverse*1e6
let reverse_gate_ua = gate_load*1e6
echo "reverse_block_ua = $&reverse_block_ua"
echo "reverse_gate_ua = $&reverse_gate_ua"
.endc
.end
