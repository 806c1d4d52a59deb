LDO output over quick changes of EN
.include ../ip/ldo.spice

.param load=5m case=1
.param ibias=2u

* SUPPLY AND REFERENCES
VSUP SUP 0 {vdd}
RSUP SUP VIN 0.5
VREFSRC REFSRC 0 0.5
RREF REFSRC VREF 10k
BBIAS IBIAS 0 I={ibias}*tanh(max(v(IBIAS),0)/0.1)   ; bias sink that loses its current near ground
RBIAS IBIAS 0 100meg

* ENABLE
* Every run begins in regulation.
* case 1: low for 2 us at 40 us
* case 2: off at 5 us, a wake-up from 45 us, EN low 10 us into it and high again 2 us later
.param low1={case==1 ? 40u : 5u}
.param high1={case==1 ? 42u : 45u}
.param low2={case==1 ? 100u : 55u}
.param high2={case==1 ? 102u : 57u}
VENSRC ENSRC 0 PWL(0 1.2 {low1} 1.2 {low1+0.1u} 0 {high1} 0 {high1+0.1u} 1.2 {low2} 1.2 {low2+0.1u} 0 {high2} 0 {high2+0.1u} 1.2)
REN ENSRC EN 1k

* LOAD
VLSET LSET 0 {load}
BLOAD VOUT 0 I=v(LSET)*tanh(max(v(VOUT),0)/0.1)
RLOAD VOUT 0 10meg

XDUT VIN 0 VREF IBIAS EN VOUT READY ldo

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(VOUT) v(EN)

* EN low for 2 us at 5 mA
alterparam case=1
alterparam load=5m
reset
tran 20n 90u
wrdata mode_change_1.dat v(VOUT) v(EN)
meas tran v_peak max v(VOUT) from=0 to=90u
echo "mode_change_peak_v = $&v_peak"

* EN falling 10 us into a wake-up, at both loads
foreach case_load 50u 5m
  alterparam case=2
  alterparam load=$case_load
  reset
  tran 20n 100u
  wrdata mode_change_2_{$case_load}.dat v(VOUT) v(EN)
  meas tran v_peak max v(VOUT) from=0 to=100u
  echo "mode_change_peak_v = $&v_peak"
end
.endc
.end
