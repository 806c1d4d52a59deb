LDO inner Miller loop, load step with the EA input held
.include ../ip/ldo.spice
.param ibase=50u istep=50u

* SUPPLY AND REFERENCES
VSUP SUP 0 {vdd}
RSUP SUP VIN 0.5
VREFSRC REFSRC 0 0.5
RREF REFSRC VREF 10k
.param ibias=2u
BBIAS IBIAS 0 I={ibias}*tanh(max(v(IBIAS),0)/0.1)
RBIAS IBIAS 0 100meg

* HELD FEEDBACK
* The divider top is driven from VOUT through a 10 s low-pass, so the operating point is
* regulated but FB stays at its operating value for the whole transient.
RHOLD VOUT HOLD 1meg
CHOLD HOLD 0 10u
EHOLD SENSE 0 HOLD 0 1

* LOAD
VLSET LSET 0 PWL(0 {ibase} 5u {ibase} 5.1u {ibase+istep})
BLOAD VOUT 0 I=v(LSET)*tanh(max(v(VOUT),0)/0.1)
RLOAD VOUT 0 10meg

XDUT VIN 0 VREF IBIAS VIN VOUT READY VOUT SENSE ldo_open

.control
set num_threads=1
* Where Newton fails, the operating point comes from 40 us of start-up from full supplies,
* which covers the wake-up and the soft-start (design note on operating points).
optran 1 1 1 100n 40u 0
save v(VOUT)
let bases = vector(2)
let bases[0] = 50u
let bases[1] = 4.5m
let steps = vector(2)
let steps[0] = 50u
let steps[1] = 500u
let index = 0
while index < 2
  let base = bases[index]
  let step = steps[index]
  alterparam ibase = $&base
  alterparam istep = $&step
  reset
  tran 2n 15u
  meas tran v_before avg v(VOUT) from=4u to=5u
  meas tran v_low min v(VOUT) from=5u to=15u
  meas tran v_after avg v(VOUT) from=13u to=15u
  let dip = 1000*(v_before - v_low)
  let settle = 1000*(v_before - v_after)
  let overshoot = 100*(dip - settle)/settle
  echo "inner_dip_mv = $&dip"
  echo "inner_overshoot_pct = $&overshoot"
  let index = index + 1
end
.endc
.end
