Sense current of the current limit with the pass device at 5 mA

* SUPPLY AND GATE
VSUP VIN 0 {vdd}
VDROP VIN DRIVE 1
RDRIVE DRIVE GATE 1k

* OUTPUT AND SENSE DRAIN
* OUT and MILLER sit at the regulated 1.2 V. ISENSE is held at 50 mV, where the limit's mirror
* in triode holds it below the threshold.
VOUT OUT 0 1.2
VSENSE ISENSE 0 50m

* VB is tied to VIN, where the well switch holds it in forward operation.
XDUT VIN 0 GATE OUT OUT ISENSE VIN ldo_pass

.control
set num_threads=1
save v(VIN) v(GATE) i(VOUT) i(VSENSE)

* Coarse sweep finds the gate for 5 mA, the fine one reads the sense current there.
dc VDROP 0.3 2.5 1m
let drop = v(VIN) - v(GATE)
meas dc drop_coarse find drop when i(VOUT)=5m
let low = drop_coarse - 5m
let high = drop_coarse + 5m
dc VDROP $&low $&high 10u
let drop = v(VIN) - v(GATE)
meas dc gate_drop_v find drop when i(VOUT)=5m
meas dc sense find i(VSENSE) when i(VOUT)=5m
let sense_ua = sense*1e6
let ratio = 5m/sense
echo "sense_ua = $&sense_ua"
echo "sense_ratio = $&ratio"
echo "gate_drop_v = $&gate_drop_v"
.endc
.end
