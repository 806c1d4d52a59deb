Bias diode drop at the mirror unit current

* SUPPLY AND BIAS
VSUP VIN 0 {vdd}
IBIAS IBIAS 0 2u

XDUT VIN IBIAS ldo_bias

.control
set num_threads=1
save v(VIN) v(IBIAS)
op
let drop = v(VIN) - v(IBIAS)
echo "drop_v = $&drop"
.endc
.end
