LDO wake-up from shutdown with the supply, VREF and bias settled
.include ../ip/ldo.spice

.param load=50u
.param ibias=2u

* SUPPLY AND REFERENCES
VSUP SUP 0 {vdd}
RSUP SUP VIN 0.5
VREFSRC REFSRC 0 0.5
RREF REFSRC VREF 10k
BBIAS IBIAS 0 I={ibias}*tanh(max(v(IBIAS),0)/0.1)   ; bias sink that loses its current near ground
RBIAS IBIAS 0 100meg

* ENABLE
* 1.2 V logic through 1 kohm with 100 ns edges: on from the start, so the run begins in regulation,
* off at 5 us, and on again at 55 us after 50 us of shutdown
VENSRC ENSRC 0 PWL(0 1.2 5u 1.2 5.1u 0 55u 0 55.1u 1.2)
REN ENSRC EN 1k

* LOAD
VLSET LSET 0 {load}
BLOAD VOUT 0 I=v(LSET)*tanh(max(v(VOUT),0)/0.1)
RLOAD VOUT 0 10meg

XDUT VIN 0 VREF IBIAS EN VOUT READY ldo

.control
set num_threads=1
* Where Newton fails, the operating point comes from 40 us of start-up from full supplies,
* which covers the wake-up and the soft-start (design note on operating points).
optran 1 1 1 100n 40u 0
set wr_singlescale
set wr_vecnames
save v(VOUT) v(READY) v(EN)

foreach case_load 50u 5m
  alterparam load=$case_load
  reset
  tran 40n 115u
  wrdata wakeup_{$case_load}.dat v(VOUT) v(READY) v(EN)

  meas tran v_final avg v(VOUT) from=105u to=115u
  meas tran v_peak max v(VOUT) from=55u to=115u
  echo "wakeup_peak_v = $&v_peak"

  * Last sample outside 1 % of the final value, from the edge of EN
  let band = 0.01*abs(v_final)
  let window = time ge 55u
  let outside = window * (abs(v(VOUT) - v_final) gt band)
  let last_out = vecmax(outside * time)
  let settle = (last_out - 55u)*1e6
  echo "wakeup_settle_us = $&settle"

  * READY against EN and the output error when READY rises
  meas tran t_ready when v(READY)=1.2 rise=1 from=55u
  let delay = (t_ready - 55u)*1e6
  echo "ready_delay_us = $&delay"
  meas tran v_at_ready find v(VOUT) at=t_ready
  let error = abs(v_at_ready - v_final)/abs(v_final)*100
  echo "ready_error_pct = $&error"
end
.endc
.end
