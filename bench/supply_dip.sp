LDO supply dip to 2.0 V for 20 us with 1 us edges
.include ../ip/ldo.spice

.param load=50u
.param ibias=2u

* SUPPLY AND REFERENCES
* VIN at {vdd}, down to 2.0 V from 30 us to 31 us, back from 51 us to 52 us
VSUP SUP 0 PWL(0 {vdd} 30u {vdd} 31u 2.0 51u 2.0 52u {vdd})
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
* Where Newton fails, the operating point comes from 40 us of start-up from full supplies,
* which covers the wake-up and the soft-start (design note on operating points).
optran 1 1 1 100n 40u 0
set wr_singlescale
set wr_vecnames
save v(VIN) v(VOUT)

* DIP
foreach case_load 50u 5m
  alterparam load=$case_load
  reset
  tran 40n 90u
  wrdata supply_dip_{$case_load}.dat v(VIN) v(VOUT)
  meas tran v_before avg v(VOUT) from=20u to=30u
  meas tran v_dip_min min v(VOUT) from=30u to=51u
  meas tran v_dip_peak max v(VOUT) from=51u to=81u
  echo "dip_before_v = $&v_before"
  echo "dip_low_v = $&v_dip_min"
  echo "dip_peak_v = $&v_dip_peak"
end
.endc
.end
