LDO current limit: load step from 5 to 30 mA in 1 us into the limit
.include ../ip/ldo.spice

.param ibias=2u

* SUPPLY AND REFERENCES
VSUP SUP 0 {vdd}
RSUP SUP VIN 0.5
VREFSRC REFSRC 0 0.5
RREF REFSRC VREF 10k
BBIAS IBIAS 0 I={ibias}*tanh(max(v(IBIAS),0)/0.1)   ; bias sink that loses its current near ground
RBIAS IBIAS 0 100meg

* LOAD
* A resistor that draws 5 mA at 1.2 V (240 ohm), stepped at 40 us in 1 us to one that would draw
* 30 mA (40 ohm). The limit holds less than 30 mA, so the output falls to where the resistor takes the
* limited current.
VGSET GSET 0 PWL(0 {1/240} 40u {1/240} 41u {1/40})
VLOADMETER VOUT LOAD 0
BLOAD LOAD 0 I=v(LOAD)*v(GSET)

XDUT VIN 0 VREF IBIAS VIN VOUT READY ldo

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(VOUT) i(VLOADMETER)
tran 10n 60u
wrdata limit_step.dat v(VOUT) i(VLOADMETER)

* SETTLING
* Band: 1 % of the final output, the mean over 55 to 60 us. The figure is the last sample outside
* the band from the start of the edge, so a ringing output reads late and one that never settles
* reads the whole 15 us to 55 us.
meas tran v_final avg v(VOUT) from=55u to=60u
meas tran i_final avg i(VLOADMETER) from=55u to=60u
let i_limited_ma = i_final*1000
echo "limited_current_ma = $&i_limited_ma"
let band = 0.01*abs(v_final)
let window = (time ge 40u) * (time lt 55u)
let outside = window * (abs(v(VOUT) - v_final) gt band)
let last_out = vecmax(outside * time)
let settle = 0
if last_out > 40u
  let settle = (last_out - 40u)*1e6
end
echo "limit_settle_us = $&settle"
.endc
.end
