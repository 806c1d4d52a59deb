LDO held off while the supply ramps to VDD in 10 us and in 1 us
.include ../ip/ldo.spice

.param rise=10u
.param ibias=2u

* SUPPLY AND REFERENCES
* VREF and the bias sink are present from the start, the worst case for an output that must stay low.
VSUP SUP 0 PWL(0 0 {rise} {vdd})
RSUP SUP VIN 0.5
VREFSRC REFSRC 0 0.5
RREF REFSRC VREF 10k
BBIAS IBIAS 0 I={ibias}*tanh(max(v(IBIAS),0)/0.1)   ; bias sink that loses its current near ground
RBIAS IBIAS 0 100meg

* ENABLE LOW
VENSRC ENSRC 0 0
REN ENSRC EN 1k

* NO LOAD
RLOAD VOUT 0 10meg

XDUT VIN 0 VREF IBIAS EN VOUT READY ldo

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(VOUT) v(VIN)

tran 10n 30u
meas tran v_peak max v(VOUT) from=0 to=30u
echo "off_ramp_v = $&v_peak"

alterparam rise=1u
reset
tran 2n 20u
wrdata off_fast_ramp.dat v(VIN) v(VOUT)
meas tran v_peak max v(VOUT) from=0 to=20u
echo "off_fast_ramp_v = $&v_peak"
.endc
.end
