LDO supply dip to 2.0 V for 20 us with 1 us edges, and a 1 us supply ramp
.include ../ip/ldo.spice

* SUPPLY WAVEFORM
* ramp 0: VIN at {vdd}, down to 2.0 V at 30 us, back from 51 us to 52 us
* ramp 1: VIN from 0 to {vdd} in 1 us, then flat
.param ramp=0 load=50u
.param v_start={ramp ? 0 : vdd}
.param v_low={ramp ? vdd : 2.0}

* SUPPLY AND REFERENCES
VSUP SUP 0 PWL(0 {v_start} 1u {vdd} 30u {vdd} 31u {v_low} 51u {v_low} 52u {vdd} 90u {vdd})
RSUP SUP VIN 0.5
VREFSRC REFSRC 0 0.5
RREF REFSRC VREF 10k
BBIAS IBIAS 0 I=2u*tanh(max(v(IBIAS),0)/0.1)   ; 2 uA sink that loses its current near ground
RBIAS IBIAS 0 100meg

* LOAD
VLSET LSET 0 {load}
BLOAD VOUT 0 I=v(LSET)*tanh(max(v(VOUT),0)/0.1)
RLOAD VOUT 0 10meg

XDUT VIN 0 VREF IBIAS VOUT ldo

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(VIN) v(VOUT)

* DIP
foreach case_load 50u 5m
  alterparam ramp=0
  alterparam load=$case_load
  reset
  tran 10n 90u
  wrdata supply_dip_{$case_load}.dat v(VIN) v(VOUT)
  meas tran v_before avg v(VOUT) from=20u to=30u
  meas tran v_dip_min min v(VOUT) from=30u to=51u
  meas tran v_dip_peak max v(VOUT) from=51u to=81u
  echo "dip_before_v = $&v_before"
  echo "dip_low_v = $&v_dip_min"
  echo "dip_peak_v = $&v_dip_peak"
end

* FAST RAMP
* Printed for the record only; the row for it comes with the enable block.
foreach case_load 50u 5m
  alterparam ramp=1
  alterparam load=$case_load
  reset
  tran 10n 30u
  wrdata fast_ramp_{$case_load}.dat v(VIN) v(VOUT)
  meas tran v_ramp_peak max v(VOUT) from=0 to=30u
  echo "fast_ramp_peak_v = $&v_ramp_peak"
end
.endc
.end
