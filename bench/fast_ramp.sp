LDO output during a 1 us supply ramp with EN tied to the supply
.include ../ip/ldo.spice

.param load=50u
.param ibias=2u

* SUPPLY AND REFERENCES
VSUP SUP 0 PWL(0 0 1u {vdd})
RSUP SUP VIN 0.5
VREFSRC REFSRC 0 0.5
RREF REFSRC VREF 10k
BBIAS IBIAS 0 I={ibias}*tanh(max(v(IBIAS),0)/0.1)   ; bias sink that loses its current near ground
RBIAS IBIAS 0 100meg

* LOAD
VLSET LSET 0 {load}
BLOAD VOUT 0 I=v(LSET)*tanh(max(v(VOUT),0)/0.1)
RLOAD VOUT 0 10meg

XDUT VIN 0 VREF IBIAS VIN VOUT READY ldo

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(VOUT) v(VIN)

foreach case_load 50u 5m
  alterparam load=$case_load
  reset
  tran 10n 40u
  wrdata fast_ramp_{$case_load}.dat v(VIN) v(VOUT)
  meas tran v_peak max v(VOUT) from=0 to=40u
  echo "fast_ramp_peak_v = $&v_peak"
end
.endc
.end
