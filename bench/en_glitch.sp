LDO output and READY through a short low pulse on EN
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
* 1.2 V logic through 1 kohm, in regulation from the start, low for 200 ns at 10 us with 10 ns edges
VENSRC ENSRC 0 PWL(0 1.2 10u 1.2 10.01u 0 10.2u 0 10.21u 1.2)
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
save v(VOUT) v(READY) v(VIN)

foreach case_load 50u 5m
  alterparam load=$case_load
  reset
  tran 5n 20u

  * Largest departure from the value settled before the pulse, to 10 us after it
  meas tran v_settled avg v(VOUT) from=8u to=10u
  meas tran v_high max v(VOUT) from=10u to=20u
  meas tran v_low min v(VOUT) from=10u to=20u
  let departure = max(v_high - v_settled, v_settled - v_low)/v_settled*100
  echo "en_glitch_pct = $&departure"

  * Lowest READY over the supply
  let ready_ratio = v(READY)/v(VIN)
  meas tran ready_low min ready_ratio from=10u to=20u
  echo "en_glitch_ready = $&ready_low"
end
.endc
.end
