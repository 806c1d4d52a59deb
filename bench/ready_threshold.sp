Power-good comparator alone, output level at which PG rises

.csparam half_supply={vdd/2}

* SUPPLY AND BIAS
VSUP VIN 0 {vdd}
XBIAS VIN PBIAS ldo_bias
IBIAS PBIAS 0 2u
VREFSRC REFSRC 0 0.5
RREF REFSRC VREF 10k

* OUTPUT
* The run starts at 1.2 V, where the operating point solves directly. The output then drops to
* 1.0 V until the timer has run out and PG is low, and rises at 1.8 mV/us as in the block bench.
VOUTSRC OUTSRC 0 PWL(0 1.2 5u 1.2 6u 1.0 25u 1.0 125u 1.18)
ROUT OUTSRC OUT 10
CPG PG 0 20f

XDUT VIN 0 PBIAS VREF OUT VIN PG ldo_ready

.control
set num_threads=1
save v(OUT) v(PG)
tran 50n 130u
meas tran pg_low find v(PG) at=24u
meas tran out_rise find v(OUT) when v(PG)=$&half_supply rise=1
let threshold_rise_pct = out_rise/1.2*100
echo "threshold_rise_pct = $&threshold_rise_pct"
.endc
.end
