LDO load step, 50 uA to 5 mA and back with 100 ns edges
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
VLSET LSET 0 PWL(0 50u 40u 50u 40.1u 5m 100u 5m 100.1u 50u)
BLOAD VOUT 0 I=v(LSET)*tanh(max(v(VOUT),0)/0.1)
RLOAD VOUT 0 10meg

XDUT VIN 0 VREF IBIAS VIN VOUT READY ldo

.control
set num_threads=1
* Where Newton fails, the operating point comes from 40 us of start-up from full supplies,
* which covers the wake-up and the soft-start (design note on operating points).
optran 1 1 1 100n 40u 0
set wr_singlescale
set wr_vecnames
save v(VOUT)
tran 10n 160u
wrdata load_step_fast.dat v(VOUT)

* STEP UP
meas tran v_before_up avg v(VOUT) from=30u to=40u
meas tran v_min_up min v(VOUT) from=40u to=100u
meas tran v_final_up avg v(VOUT) from=90u to=100u
let undershoot = (v_before_up - v_min_up)*1000
echo "undershoot_mv = $&undershoot"

* Last sample outside 1 % of the final value, from the start of the edge to the step down. A
* window that never settles reads its full 60 us, and one always inside the band reads 0.
let band = 0.01*abs(v_final_up)
let window = (time ge 40u) * (time lt 100u)
let outside = window * (abs(v(VOUT) - v_final_up) gt band)
let last_out = vecmax(outside * time)
let settle = 0
if last_out > 40u
  let settle = (last_out - 40u)*1e6
end
echo "settle_us = $&settle"

* STEP DOWN
meas tran v_before_down avg v(VOUT) from=90u to=100u
meas tran v_max_down max v(VOUT) from=100u to=160u
let overshoot = (v_max_down - v_before_down)*1000
echo "overshoot_mv = $&overshoot"
.endc
.end
