Standing current of the current limit with the pass device at 5 mA

.param ibias=2u

* SUPPLIES
* One source a block, so that the limit's own VIN current is read alone.
VPASS PASSVIN 0 {vdd}
VLIMIT LIMITVIN 0 {vdd}
VBIAS BIASVIN 0 {vdd}
BBIAS IBIAS 0 I={ibias}*tanh(max(v(IBIAS),0)/0.1)   ; bias sink that loses its current near ground
RBIAS IBIAS 0 100meg

* PASS DEVICE
* OUT and MILLER sit at the regulated 1.2 V, and the gate is swept to find 5 mA.
VDROP PASSVIN DRIVE 1
RDRIVE DRIVE GATE 1k
VOUT OUT 0 1.2
XPASS PASSVIN 0 GATE OUT OUT PASSSENSE PASSVIN ldo_pass

* LIMIT
* An ammeter joins the sense drain to the limit, and EAOUT is held where the EA leaves it.
VSENSEMETER PASSSENSE LIMITSENSE 0
VEAOUT EASET 0 0.9
REAOUT EASET EAOUT 10k
XBIAS BIASVIN IBIAS ldo_bias
XLIMIT LIMITVIN 0 IBIAS EAOUT LIMITSENSE ldo_limit

.control
set num_threads=1
save v(PASSVIN) v(GATE) v(LIMITSENSE) i(VOUT) i(VLIMIT) i(VSENSEMETER)

* Coarse sweep finds the gate for 5 mA, the fine one reads the currents there.
dc VDROP 0.3 2.5 1m
let drop = v(PASSVIN) - v(GATE)
meas dc drop_coarse find drop when i(VOUT)=5m
let low = drop_coarse - 5m
let high = drop_coarse + 5m
dc VDROP $&low $&high 10u
let standing = i(VSENSEMETER) - i(VLIMIT)
meas dc i_standing find standing when i(VOUT)=5m
meas dc i_sense find i(VSENSEMETER) when i(VOUT)=5m
meas dc v_sense find v(LIMITSENSE) when i(VOUT)=5m
let standing_ua = i_standing*1e6
let sense_ua = i_sense*1e6
echo "limit_standing_ua = $&standing_ua"
echo "sense_ua = $&sense_ua"
echo "sense_v = $&v_sense"
.endc
.end
