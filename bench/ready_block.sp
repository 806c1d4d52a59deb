Power-good comparator alone, thresholds, deglitch time, supply and reverse current

.param supply={vdd} ibias=2u
.csparam half_supply={vdd/2}

* SUPPLY AND BIAS
VSUP VIN 0 {supply}
VMETER VIN VINDUT 0
XBIAS VIN PBIAS ldo_bias
IBIAS PBIAS 0 {ibias}
VREFSRC REFSRC 0 0.5
RREF REFSRC VREF 10k

* OUTPUT
* Slow ramp from 1.2 V to 0.84 V and back, 200 us each way
VOUTSRC OUTSRC 0 PWL(0 1.2 20u 1.2 220u 0.84 420u 1.2)
ROUT OUTSRC OUT 10

* PG drives one or two small gates of the enable block
CPG PG 0 20f

XDUT VINDUT 0 PBIAS VREF OUT VIN PG ldo_ready

.control
set num_threads=1
save v(OUT) v(PG) i(VMETER) i(VOUTSRC)

* THRESHOLDS AND SUPPLY CURRENT
tran 50n 430u
meas tran ready_block avg i(VMETER) from=15u to=19u
meas tran ready_out avg i(VOUTSRC) from=15u to=19u
meas tran out_fall find v(OUT) when v(PG)=$&half_supply fall=1
meas tran out_rise find v(OUT) when v(PG)=$&half_supply rise=1
let ready_block_ua = ready_block*1e6
let ready_out_ua = -ready_out*1e6
let threshold_fall_pct = out_fall/1.2*100
let threshold_rise_pct = out_rise/1.2*100
echo "ready_block_ua = $&ready_block_ua"
echo "ready_out_ua = $&ready_out_ua"
echo "threshold_fall_pct = $&threshold_fall_pct"
echo "threshold_rise_pct = $&threshold_rise_pct"

* DEGLITCH AND RECOVERY
* From the middle of a 1 us step from 1.2 V to 0.9 V to PG below half the supply, and from the
* middle of the step back to PG above it
alter @VOUTSRC[pwl] = [ 0 1.2 20u 1.2 21u 0.9 40u 0.9 41u 1.2 ]
tran 20n 50u
meas tran t_fall when v(PG)=$&half_supply fall=1
meas tran t_rise when v(PG)=$&half_supply rise=1
let deglitch_us = (t_fall - 20.5u)*1e6
let recovery_us = (t_rise - 40.5u)*1e6
echo "deglitch_us = $&deglitch_us"
echo "recovery_us = $&recovery_us"

* UNDERSHOOT
* A 2 us dip to 87 % of 1.2 V, the load step's undershoot at ss_hot, leaves PG high
alter @VOUTSRC[pwl] = [ 0 1.2 20u 1.2 20.2u 1.044 22.2u 1.044 22.4u 1.2 ]
tran 20n 30u
meas tran dip_low min v(PG) from=20u to=30u
let dip_pg_min = dip_low/(2*$&half_supply)
echo "dip_pg_min = $&dip_pg_min"

* REVERSE
* VIN, FWD and the bias at 0 with the output held at 1.2 V
alterparam supply=0
alterparam ibias=0
reset
alter @VOUTSRC[pwl] = [ 0 1.2 1u 1.2 ]
tran 100n 20u
meas tran reverse avg i(VOUTSRC) from=15u to=20u
let open_na = -reverse*1e9
echo "open_na = $&open_na"
.endc
.end
