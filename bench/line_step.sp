LDO line step, input 2.7 to 3.6 V and back with 1 us edges, at 50 uA and 5 mA
.include ../ip/ldo.spice
.param load=50u

* SUPPLY AND REFERENCES
* The run starts from the corner's supply, where the settled output is printed, and moves to
* 2.7 V over 20 us, well outside the measured windows, because the steps span the whole input range.
VSUP SUP 0 PWL(0 {vdd} 5u {vdd} 25u 2.7 40u 2.7 41u 3.6 80u 3.6 81u 2.7)
RSUP SUP VIN 0.5
VREFSRC REFSRC 0 0.5
RREF REFSRC VREF 10k
.param ibias=2u
BBIAS IBIAS 0 I={ibias}*tanh(max(v(IBIAS),0)/0.1)   ; bias sink that loses its current near ground
RBIAS IBIAS 0 100meg

* LOAD
VLSET LSET 0 {load}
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

foreach case_load 50u 5m
  alterparam load=$case_load
  reset
  tran 20n 120u
  wrdata line_step_{$case_load}.dat v(VOUT)

  meas tran v_start avg v(VOUT) from=3u to=5u
  echo "vout_start_v_$case_load = $&v_start"

  * Each excursion is taken from the value settled before its own edge, and ringing counts in
  * both directions on both edges.
  meas tran v_before_up avg v(VOUT) from=30u to=40u
  meas tran v_max_up max v(VOUT) from=40u to=80u
  meas tran v_min_up min v(VOUT) from=40u to=80u
  meas tran v_before_down avg v(VOUT) from=70u to=80u
  meas tran v_max_down max v(VOUT) from=80u to=120u
  meas tran v_min_down min v(VOUT) from=80u to=120u

  * Either way, one figure an edge
  let edge_up = max(v_max_up - v_before_up, v_before_up - v_min_up)*1000
  let edge_down = max(v_max_down - v_before_down, v_before_down - v_min_down)*1000
  echo "line_edge_mv = $&edge_up"
  echo "line_edge_mv = $&edge_down"
end
.endc
.end
