Current limit threshold, sense current at which EAOUT sinks 1 uA

* SUPPLY AND BIAS
VSUP VIN 0 {vdd}
IBIAS PBIAS 0 2u
XBIAS VIN PBIAS ldo_bias

* EA OUTPUT AND SENSE CURRENT
VEAOUT EAOUT 0 1
IFORCE 0 ISENSE 0

XDUT VIN 0 PBIAS EAOUT ISENSE ldo_limit

.control
set num_threads=1
save v(ISENSE) i(VEAOUT)
dc IFORCE 0 30u 10n
let sink = -i(VEAOUT)
meas dc threshold when sink=1u
let threshold_ua = threshold*1e6
echo "threshold_ua = $&threshold_ua"
.endc
.end
