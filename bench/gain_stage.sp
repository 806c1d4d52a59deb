Gain stage DC gain with its output 1 V and 0.437 V below the supply

* SUPPLY AND BIAS
VSUP VIN 0 {vdd}
XBIAS VIN PBIAS ldo_bias
IBIAS PBIAS 0 2u

* INPUT
VDRIVE IN 0 0.8

* The pass gate draws no DC current, so OUT is left unloaded. RAIL and VB sit on VIN as in
* regulation, where the reverse-blocking switch is closed.
XDUT VIN 0 PBIAS IN OUT HOLD_N VIN VIN ldo_gain

.control
set num_threads=1
save v(IN) v(OUT) v(VIN)

* Coarse sweep finds the input that puts OUT at the target, the fine one takes the slope there.
* A drop of 0.437 V is the pass gate at 50 uA at ff_hot, 2.7 V, where M7 has the least headroom.
foreach target 1 0.437
  dc VDRIVE 0.3 1.5 1m
  let drop = v(VIN) - v(OUT)
  meas dc in_coarse find v(IN) when drop=$target
  let low = in_coarse - 5m
  let high = in_coarse + 5m
  dc VDRIVE $&low $&high 5u
  let drop = v(VIN) - v(OUT)
  let slope_v = deriv(v(OUT))
  meas dc slope find slope_v when drop=$target
  let gain_db = 20*log10(abs(slope))
  if $target = 1
    echo "gain_db = $&gain_db"
  else
    echo "gain_light_db = $&gain_db"
  end
end
.endc
.end
