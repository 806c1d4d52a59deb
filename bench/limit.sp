LDO current limit: output shorted through 1 ohm for 10 us, and a slow load ramp to 30 mA
.include ../ip/ldo.spice

.param ibias=2u load=50u short=0 ramp=1

* SUPPLY AND REFERENCES
VSUP SUP 0 {vdd}
RSUP SUP VIN 0.5
VREFSRC REFSRC 0 0.5
RREF REFSRC VREF 10k
BBIAS IBIAS 0 I={ibias}*tanh(max(v(IBIAS),0)/0.1)   ; bias sink that loses its current near ground
RBIAS IBIAS 0 100meg

* SHORT
* 1 ohm closed at 40 us and opened at 50 us, each with a 100 ns edge (short=0 leaves it open)
VSHORT SHSET 0 PWL(0 0 40u 0 40.1u {short} 50u {short} 50.1u 0)
VSHORTMETER VOUT SHNODE 0
BSHORT SHNODE 0 I=v(SHNODE)*v(SHSET)

* LOAD
* Held at the load, or with ramp=1 from 5 mA at 40 us up to 30 mA at 140 us
VLSET LSET 0 PWL(0 {ramp ? 5m : load} 40u {ramp ? 5m : load} 140u {ramp ? 30m : load})
VLOADMETER VOUT LOAD 0
BLOAD LOAD 0 I=v(LSET)*tanh(max(v(LOAD),0)/0.1)
RLOAD LOAD 0 10meg

XDUT VIN 0 VREF IBIAS VIN VOUT READY ldo

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(VOUT) i(VSHORTMETER) i(VLOADMETER)

* ONSET
* Load at which the output has fallen 1 % below its value at 5 mA
tran 20n 140u
wrdata limit_ramp.dat v(VOUT) i(VLOADMETER)
meas tran v_rated avg v(VOUT) from=35u to=40u
let v_onset = 0.99*v_rated
meas tran t_onset when v(VOUT)=$&v_onset fall=1 from=40u
meas tran i_onset find i(VLOADMETER) at=$&t_onset
let onset_ma = i_onset*1000
echo "limit_onset_ma = $&onset_ma"

* SHORT AND RECOVERY
* The short current is the mean over its last 2 us, the peak is read until 20 us after release.
alterparam short=1
alterparam ramp=0
foreach case_load 50u 5m
  alterparam load=$case_load
  reset
  tran 20n 70u
  wrdata limit_short_{$case_load}.dat v(VOUT) i(VSHORTMETER)
  meas tran i_short avg i(VSHORTMETER) from=48u to=50u
  let short_ma = i_short*1000
  echo "short_current_ma = $&short_ma"
  meas tran v_recovery max v(VOUT) from=50u to=70u
  echo "short_recovery_peak_v = $&v_recovery"
end
.endc
.end
