LDO start-up, 10 us supply ramp in four orders of VREF and IBIAS
.include ../ip/ldo.spice

* With every block drawn, the run with VREF 15 us late stopped with a timestep too small at
* ff_cold, 17.8 us in, at steps of 20 and 40 ns alike. 1e12 ohm from every node to ground lets
* it through, as in the dc bench, and moves no figure at the other corners by more than 1 mV.
.option rshunt=1e12

* ORDER AND LOAD
* order 1: VREF and IBIAS present from t = 0
* order 2: VREF and IBIAS rise with the supply
* order 3: VREF rises at 15 us with a 1 us edge, IBIAS present from t = 0
* order 4: VREF present from t = 0, IBIAS absent until 15 us and full at 16 us
.param order=1 load=50u
.param ref_start={(order==1 || order==4) ? 0.5 : 0}
.param ref_mid={(order==1 || order==4) ? 0.5 : (order==2 ? 0.25 : 0)}
.param ref_mid_time={order==3 ? 15u : 5u}
.param ref_end_time={order==3 ? 16u : 10u}
.param ibias=2u
.param bias_start={(order==2 || order==4) ? 0 : ibias}
.param bias_mid={order==2 ? ibias/2 : (order==4 ? 0 : ibias)}
.param bias_mid_time={order==4 ? 15u : 5u}
.param bias_end_time={order==4 ? 16u : 10u}

* SUPPLY AND REFERENCES
VSUP SUP 0 PWL(0 0 10u {vdd})
RSUP SUP VIN 0.5
VREFSRC REFSRC 0 PWL(0 {ref_start} {ref_mid_time} {ref_mid} {ref_end_time} 0.5)
RREF REFSRC VREF 10k
VBSET BSET 0 PWL(0 {bias_start} {bias_mid_time} {bias_mid} {bias_end_time} {ibias})
BBIAS IBIAS 0 I=v(BSET)*tanh(max(v(IBIAS),0)/0.1)   ; bias sink that loses its current near ground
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
save v(VOUT)

foreach case_order 1 2 3 4
  foreach case_load 50u 5m
    alterparam order=$case_order
    alterparam load=$case_load
    reset
    tran 40n 90u
    wrdata startup_{$case_order}_{$case_load}.dat v(VOUT)

    meas tran v_peak max v(VOUT) from=0 to=90u
    echo "vout_peak_v = $&v_peak"

    * Final value from the end of the run, which must itself be flat to 0.1 %
    meas tran v_30u find v(VOUT) at=30u
    meas tran v_late avg v(VOUT) from=80u to=90u
    meas tran v_before_late avg v(VOUT) from=70u to=80u
    meas tran v_late_max max v(VOUT) from=80u to=90u
    meas tran v_late_min min v(VOUT) from=80u to=90u
    let drift = max(abs(v_late - v_before_late), v_late_max - v_late_min)
    let error = abs(v_30u - v_late)/abs(v_late)*100
    if drift > 1e-3*abs(v_late)
      echo "startup: order $case_order at $case_load not settled by 90 us, error_pct set to 100"
      let error = 100
    end
    if $case_order < 3
      echo "error_pct = $&error"
    end
  end
end
.endc
.end
