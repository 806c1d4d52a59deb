Reverse current into a held output with VIN off or low
.include ../ip/ldo.spice

.param ibias=2u
.param bias=1
.param entie=0

* SUPPLY
* VIN steps from 0 to 1.0 V in 0.1 V steps of 10 us with 0.2 us edges, from a low-impedance source
VSUP SUP 0 PWL(0 0 10u 0 10.2u 0.1 20u 0.1 20.2u 0.2 30u 0.2 30.2u 0.3 40u 0.3 40.2u 0.4 50u 0.4 50.2u 0.5
+ 60u 0.5 60.2u 0.6 70u 0.6 70.2u 0.7 80u 0.7 80.2u 0.8 90u 0.8 90.2u 0.9 100u 0.9 100.2u 1.0 110u 1.0)
RSUP SUP VIN 0.5

* REFERENCES
* Present, or absent with VREF and IBIAS left to the chip's own sources at rest
VREFSRC REFSRC 0 {0.5*bias}
RREF REFSRC VREF 10k
BBIAS IBIAS 0 I={ibias*bias}*tanh(max(v(IBIAS),0)/0.1)
RBIAS IBIAS 0 100meg

* ENABLE
* Low through 1 kohm, or tied to VIN
BENSRC ENSRC 0 V={entie}*v(VIN)
REN ENSRC EN 1k

* HELD OUTPUT
VHOLD VOUT 0 1.2

XDUT VIN 0 VREF IBIAS EN VOUT READY ldo

.control
set num_threads=1
save v(VIN) i(VHOLD)

* The held source's current into VOUT, averaged over the last 2 us of each step
foreach case_tie 0 1
  foreach case_bias 1 0
    alterparam entie=$case_tie
    alterparam bias=$case_bias
    reset
    tran 50n 110u
    let into = -i(VHOLD)
    let worst = 0
    let step = 1
    while step <= 11
      let step_end = step*10e-6
      let step_start = step_end - 2e-6
      meas tran step_avg avg into from=$&step_start to=$&step_end
      if step_avg > worst
        let worst = step_avg
      end
      let step = step + 1
    end
    let worst_ua = worst*1e6
    echo "reverse_ua = $&worst_ua"
  end
end
.endc
.end
