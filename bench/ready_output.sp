LDO READY against the output, pulled down through 10 ohm to 70 % and back
.include ../ip/ldo.spice
.param ibias=2u

* SUPPLY AND REFERENCES
* The supply ramps up in 1 us, so that the operating point at 0 V is trivial. A full supply at
* the first time point sent some corners through every homotopy into a failed operating point.
VSUP SUP 0 PWL(0 0 1u {vdd})
RSUP SUP VIN 0.5
VREFSRC REFSRC 0 0.5
RREF REFSRC VREF 10k
BBIAS IBIAS 0 I={ibias}*tanh(max(v(IBIAS),0)/0.1)   ; bias sink that loses its current near ground
RBIAS IBIAS 0 100meg

* PULL-DOWN
* A source behind 10 ohm that only sinks, so it takes nothing until it falls below the output.
* It ramps from the set value to 70 % of it in 200 us and back in 200 us.
VPULL PULL 0 PWL(0 1.2 50u 1.2 250u 0.84 450u 1.2)
BPULL VOUT 0 I=max(v(VOUT)-v(PULL),0)/10
RLOAD VOUT 0 24k

XDUT VIN 0 VREF IBIAS VIN VOUT READY ldo

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(VOUT) v(READY) v(VIN)
tran 20n 500u
wrdata ready_output.dat v(VOUT) v(READY)

* READY'S FALL AND RISE
* The output at each crossing of half the supply, over the output settled before the pull.
meas tran v_settled avg v(VOUT) from=40u to=50u
meas tran v_supply avg v(VIN) from=40u to=50u
let half = v_supply/2
meas tran t_fall when v(READY)=$&half fall=1 from=50u
meas tran t_rise when v(READY)=$&half rise=1 from=250u
meas tran v_fall find v(VOUT) at=$&t_fall
meas tran v_rise find v(VOUT) at=$&t_rise
let fall_pct = 100*v_fall/v_settled
let rise_pct = 100*v_rise/v_settled
echo "ready_threshold_pct = $&fall_pct"
echo "ready_threshold_pct = $&rise_pct"
.endc
.end
