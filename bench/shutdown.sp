LDO shutdown from regulation, supply current in shutdown, discharge and READY fall
.include ../ip/ldo.spice

.param ibias=2u held=1 heavy=5m
.csparam half_supply={vdd/2}

* SUPPLY AND REFERENCES
* The supply ramps up in 1 us, so that the operating point at 0 V is trivial. From a full supply
* the extracted core at ff_cold, 3.6 V found no operating point for the no-load case, and stopped
* with a timestep too small after EN fell in another.
VSUP SUP 0 PWL(0 0 1u {vdd})
RSUP SUP VIN 0.5
VREFSRC REFSRC 0 0.5
RREF REFSRC VREF 10k
VBSET BSET 0 PWL(0 {ibias} 40u {ibias} 40.1u {ibias*held})   ; sink held (held=1) or released (held=0) as EN falls
VSINKMETER IBIAS IBIASSINK 0
BBIAS IBIASSINK 0 I=v(BSET)*tanh(max(v(IBIASSINK),0)/0.1)   ; sink that loses its current near ground
RBIAS IBIASSINK 0 100meg

* ENABLE
* 1.2 V logic through 1 kohm, asserted from the start, falling at 40 us with a 100 ns edge
VENSRC ENSRC 0 PWL(0 1.2 40u 1.2 40.1u 0)
REN ENSRC EN 1k

* LOAD
* The load is released with EN, so the output is left to the discharge device.
VLSET LSET 0 PWL(0 {heavy} 40u {heavy} 40.1u 0)
BLOAD VOUT 0 I=v(LSET)*tanh(max(v(VOUT),0)/0.1)

XDUT VIN 0 VREF IBIAS EN VOUT READY ldo

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(VOUT) v(READY) v(EN) i(VSUP) i(VSINKMETER)

* SHUTDOWN CURRENT
* Supply current less the sink's own, 100 us after EN falls, with the sink on and then off
foreach case_held 1 0
  alterparam held=$case_held
  alterparam heavy=5m
  reset
  tran 20n 150u
  let beyond = -i(VSUP) - i(VSINKMETER)
  meas tran shutdown avg beyond from=139u to=141u
  let shutdown_ua = shutdown*1e6
  echo "shutdown_ua = $&shutdown_ua"

  * READY FALL
  * From the middle of the EN edge to READY below half the supply, with the bias present
  if $case_held = 1
    meas tran t_en_fall when v(EN)=0.6 fall=1
    meas tran t_ready_fall when v(READY)=$&half_supply fall=1
    let ready_fall = (t_ready_fall - t_en_fall)*1e6
    echo "ready_fall_us = $&ready_fall"
  end
end

* DISCHARGE
* No load before or after, from the middle of the EN edge to the output below 0.1 V
alterparam held=1
alterparam heavy=0
reset
tran 20n 80u
wrdata shutdown_discharge.dat v(VOUT) v(EN) v(READY)
meas tran t_en_fall when v(EN)=0.6 fall=1
meas tran t_low when v(VOUT)=0.1 fall=1
let discharge = (t_low - t_en_fall)*1e6
echo "discharge_us = $&discharge"
.endc
.end
