LDO DC, output at 50 uA and 5 mA by operating points
.include ../ip/ldo.spice

* The 5 mA operating point of one mismatch sample at ff_cold, 3.6 V found no solution through
* gmin or source stepping. 1e12 ohm from every node to ground (3.6 pA at most) lets it converge.
.option rshunt=1e12

* SUPPLY AND REFERENCES
VSUP SUP 0 {vdd}
RSUP SUP VIN 0.5
VREFSRC REFSRC 0 0.5
RREF REFSRC VREF 10k
.param ibias=2u
BBIAS IBIAS 0 I={ibias}*tanh(max(v(IBIAS),0)/0.1)   ; bias sink that loses its current near ground
RBIAS IBIAS 0 100meg

* LOAD
VLSET LSET 0 50u
BLOAD VOUT 0 I=v(LSET)*tanh(max(v(VOUT),0)/0.1)
RLOAD VOUT 0 10meg

* Newton's first guess at the forward state: VB, the rail and FWD at VIN, the reverse flag low and
* the output at its set value. It does not change the solution, and it spares some samples the
* slow homotopies.
.nodeset v(VOUT)=1.2 v(xdut.gate)={vdd-0.9} v(xdut.vb)={vdd} v(xdut.rail)={vdd} v(xdut.fwd)={vdd}
.nodeset v(xdut.xcore.xrev.fwdb)={vdd} v(xdut.xcore.xrev.rev)=0 v(xdut.xcore.xrev.nb)=0

XDUT VIN 0 VREF IBIAS VIN VOUT READY ldo

.control
set num_threads=1

* OPERATING POINT
* With the reverse comparator in place, about half of the mismatch samples on the extracted core
* find no operating point by Newton, gmin or source stepping, and ngspice then falls back on a
* transient from full supplies. Its default 10 us ends inside the wake-up delay and read 0.96 to
* 1.10 V at 50 uA for 3 of 40 samples at ff_cold, with no warning. 40 us covers the wake-up and
* the soft-start, after which the start-up bench is settled to 0.001 %.
optran 1 1 1 100n 40u 0
save v(VOUT) v(IBIAS)

* LIGHT AND HEAVY LOAD
* One sweep from the light load up, each point starting from the last, so that only its first
* point needs an operating point of its own; a fallback on the transient then costs 40 us once.
* A fresh operating point at 5 mA of one mismatch sample at ss_cold, 2.7 V had found no solution
* by gmin or source stepping, and its transient fallback stopped at 0.79 V where the sweep gives
* 1.19 V. Defaults in the constant plot, where every later plot finds them and each let updates
* them, stay negative if the sweep finds no first point or does not reach 5 mA.
let v_light = -1
let bias_pin = -1
let v_heavy = -1
dc VLSET 50u 5m 50u
let v_light = v(VOUT)[0]
let bias_pin = v(IBIAS)[0]
if length(v(VOUT)) = 100
  let v_heavy = v(VOUT)[99]
end

* START-UP IN PLACE OF A FAILED OPERATING POINT
* A few samples (7 of 200 in one CI run) fail even the transient fallback, which starts from the
* last Newton iterate, at the sweep's first point. Each load is then read at the end
* of a start-up from all nodes at 0 V with the supply at its full value.
if v_light < 0
  tran 100n 40u uic
  meas tran v_light avg v(VOUT) from=35u to=40u
  meas tran bias_pin avg v(IBIAS) from=35u to=40u
end
if v_heavy < 0
  alter VLSET dc=5m
  tran 100n 40u uic
  meas tran v_heavy avg v(VOUT) from=35u to=40u
end

echo "vout_v = $&v_light"

* The bias sink must keep its 2 uA at this voltage, one Vsg of M1 under VIN.
echo "ibias_pin_v = $&bias_pin"

echo "vout_v = $&v_heavy"
.endc
.end
