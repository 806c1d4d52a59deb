LDO response to an EN low pulse over its width, 50 ns to 2 us, at 5 mA
.include ../ip/ldo.spice

.param width_ns=200
.param ibias=2u

* SUPPLY AND REFERENCES
VSUP SUP 0 {vdd}
RSUP SUP VIN 0.5
VREFSRC REFSRC 0 0.5
RREF REFSRC VREF 10k
BBIAS IBIAS 0 I={ibias}*tanh(max(v(IBIAS),0)/0.1)   ; bias sink that loses its current near ground
RBIAS IBIAS 0 100meg

* ENABLE
* 1.2 V logic through 1 kohm, in regulation from the start, low for width_ns at 10 us with 10 ns edges
VENSRC ENSRC 0 PWL(0 1.2 10u 1.2 10.01u 0 {10.01u+width_ns*1n} 0 {10.02u+width_ns*1n} 1.2)
REN ENSRC EN 1k

* LOAD
VLSET LSET 0 5m
BLOAD VOUT 0 I=v(LSET)*tanh(max(v(VOUT),0)/0.1)
RLOAD VOUT 0 10meg

XDUT VIN 0 VREF IBIAS EN VOUT READY ldo

.control
set num_threads=1
* Where Newton fails, the operating point comes from 40 us of start-up from full supplies,
* which covers the wake-up and the soft-start (design note on operating points).
optran 1 1 1 100n 40u 0
save v(VOUT) v(READY) v(VIN)

* WIDTHS
* A coarse grid first, then halving between the longest width ignored and the shortest obeyed
* down to 10 ns. Every width is judged, so a partial response anywhere is counted.
compose grid values 50 100 150 200 300 400 600 1000 2000
let count = length(grid)
let ignored_ns = 0
let obeyed_ns = 1e9
let partial_count = 0
let trial = 0

while trial < count + 12
  if trial < count
    let width = grid[trial]
  else
    if obeyed_ns - ignored_ns <= 10
      break
    end
    let width = floor((ignored_ns + obeyed_ns)/2)
  end
  alterparam width_ns = $&width
  reset
  let t_end = 10u + width*1n + 35u
  tran 10n $&t_end

  * Ignored: output within 1 % and READY above half the supply throughout
  meas tran v_settled avg v(VOUT) from=8u to=10u
  meas tran v_high max v(VOUT) from=10u to=$&t_end
  meas tran v_low min v(VOUT) from=10u to=$&t_end
  let ready_ratio = v(READY)/v(VIN)
  meas tran ready_low min ready_ratio from=10u to=$&t_end
  let departure = max(v_high - v_settled, v_settled - v_low)/v_settled*100

  * Obeyed: READY low, output below 0.1 V, and settled again within 1 % with READY high at the end
  let t_last = t_end - 1u
  meas tran v_final avg v(VOUT) from=$&t_last to=$&t_end
  meas tran ready_final min ready_ratio from=$&t_last to=$&t_end
  let final_error = abs(v_final - v_settled)/v_settled*100

  if departure < 1 & ready_low > 0.5
    echo "pulse $&width ns: ignored, output within $&departure %"
    if width > ignored_ns
      let ignored_ns = width
    end
  else
    if ready_low < 0.5 & v_low < 0.1 & final_error < 1 & ready_final > 0.5
      echo "pulse $&width ns: off and wake-up, output down to $&v_low V"
      if width < obeyed_ns
        let obeyed_ns = width
      end
    else
      echo "pulse $&width ns: partial, output down to $&v_low V, READY down to $&ready_low of the supply"
      let partial_count = partial_count + 1
      if trial >= count
        break
      end
    end
  end
  let trial = trial + 1
end

echo "en_ignored_ns = $&ignored_ns"
echo "en_obeyed_ns = $&obeyed_ns"
echo "en_partial_count = $&partial_count"
.endc
.end
