LDO start-up without bias current, 10 us supply ramp
.include ../ip/ldo.spice

.param load=50u

* SUPPLY AND REFERENCES
VSUP SUP 0 PWL(0 0 10u {vdd})
RSUP SUP VIN 0.5
VREFSRC REFSRC 0 0.5
RREF REFSRC VREF 10k
VBSET BSET 0 0                                      ; sink held off for the whole run
BBIAS IBIAS 0 I=v(BSET)*tanh(max(v(IBIAS),0)/0.1)
RBIAS IBIAS 0 100meg

* LOAD
VLSET LSET 0 {load}
BLOAD VOUT 0 I=v(LSET)*tanh(max(v(VOUT),0)/0.1)
RLOAD VOUT 0 10meg

XDUT VIN 0 VREF IBIAS VIN VOUT READY ldo

.control
set num_threads=1
save v(VOUT)

foreach case_load 50u 5m
  alterparam load=$case_load
  reset
  tran 10n 90u
  meas tran v_peak max v(VOUT) from=0 to=90u
  echo "vout_peak_v = $&v_peak"
end
.endc
.end
