LDO inner Miller loop, load step with the EA input held
.include ../ip/ldo.spice
.param ibase=50u istep=50u

* SUPPLY AND REFERENCES
* Every run starts from a 1 us supply ramp, so that its operating point is the trivial one at 0 V.
* A transient fallback from full supplies cannot find this bench's operating point: the held
* feedback below starts at 0 V and keeps the loop open, which read 11638 % at ff_cold.
VSUP SUP 0 PWL(0 0 1u {vdd})
RSUP SUP VIN 0.5
VREFSRC REFSRC 0 0.5
RREF REFSRC VREF 10k
.param ibias=2u
BBIAS IBIAS 0 I={ibias}*tanh(max(v(IBIAS),0)/0.1)
RBIAS IBIAS 0 100meg

* HELD FEEDBACK
* The divider top follows VOUT through 1 kohm until 45 us, after the wake-up and the soft-start,
* and is then held on CHOLD, so FB keeps its settled value through the step at 50 us.
.param thold=45u
BHOLD VOUT HOLD I=(v(VOUT)-v(HOLD))*1m*max(0, min(1, (thold - time)/100n))
CHOLD HOLD 0 10p
EHOLD SENSE 0 HOLD 0 1

* LOAD
VLSET LSET 0 PWL(0 {ibase} 50u {ibase} 50.1u {ibase+istep})
BLOAD VOUT 0 I=v(LSET)*tanh(max(v(VOUT),0)/0.1)
RLOAD VOUT 0 10meg

XDUT VIN 0 VREF IBIAS VIN VOUT READY VOUT SENSE ldo_open

.control
set num_threads=1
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
  tran 10n 60u
  meas tran v_before avg v(VOUT) from=49u to=50u
  meas tran v_low min v(VOUT) from=50u to=60u
  meas tran v_after avg v(VOUT) from=58u to=60u
  let dip = 1000*(v_before - v_low)
  let settle = 1000*(v_before - v_after)
  let overshoot = 100*(dip - settle)/settle
  echo "inner_dip_mv = $&dip"
  echo "inner_overshoot_pct = $&overshoot"
  let index = index + 1
end
.endc
.end
