LDO function, settled output at 50 uA and 5 mA
.include ../ip/ldo.spice

* SUPPLY AND REFERENCES
VSUP SUP 0 PWL(0 0 10u {vdd})
RSUP SUP VIN 0.5
VREFSRC REFSRC 0 0.5
RREF REFSRC VREF 10k
.param ibias=2u
BBIAS IBIAS 0 I={ibias}*tanh(max(v(IBIAS),0)/0.1)   ; bias sink that loses its current near ground
RBIAS IBIAS 0 100meg

* LOAD
VLSET LSET 0 PWL(0 50u 60u 50u 61u 5m)
BLOAD VOUT 0 I=v(LSET)*tanh(max(v(VOUT),0)/0.1)
RLOAD VOUT 0 10meg

XDUT VIN 0 VREF IBIAS VIN VOUT READY ldo

.control
set num_threads=1
save v(VOUT)
tran 20n 110u
meas tran v_light avg v(VOUT) from=50u to=58u
meas tran v_heavy avg v(VOUT) from=100u to=108u
echo "vout_v = $&v_light"
echo "vout_v = $&v_heavy"
.endc
.end
