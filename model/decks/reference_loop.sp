Whole regulator on transistors: loop gain at two breaks for the model's comparison
.include @header@
.include @netlist@
.include @top@
.param cextra=0 iload=50u vac=1 iac=0

VREFSRC REFSRC 0 0.5
RREF REFSRC VREF 10k
.param ibias=2u

* LOOP GAIN, BREAK AT THE PASS DRAIN
VSUPA SUPA 0 {vdd}
RSUPA SUPA VINA 0.5
BBIASA IBIASA 0 I={ibias}*tanh(max(v(IBIASA),0)/0.1)
RBIASA IBIASA 0 100meg
XALL VINA 0 VREF IBIASA VINA VOUTA READYA PASSA VOUTA ldo_open
VPROBEA PASSA VOUTA dc 0 ac {vac}
IPROBEA 0 PASSA dc 0 ac {iac}
BLOADA VOUTA 0 I={iload}*tanh(max(v(VOUTA),0)/0.1)
RLOADA VOUTA 0 10meg

* LOOP GAIN, BREAK BETWEEN THE OUTPUT AND THE DIVIDER
VSUPB SUPB 0 {vdd}
RSUPB SUPB VINB 0.5
BBIASB IBIASB 0 I={ibias}*tanh(max(v(IBIASB),0)/0.1)
RBIASB IBIASB 0 100meg
XOUTER VINB 0 VREF IBIASB VINB VOUTB READYB VOUTB SENSEB ldo_open
VPROBEB VOUTB SENSEB dc 0 ac {vac}
IPROBEB 0 VOUTB dc 0 ac {iac}
BLOADB VOUTB 0 I={iload}*tanh(max(v(VOUTB),0)/0.1)
RLOADB VOUTB 0 10meg

* START OF THE OPERATING POINT
.nodeset v(VOUTA)=1.2 v(VOUTB)=1.2

* KLU as the solver, as in the loop bench (design note on simulation time).
.option klu

.control
set num_threads=1
* Where Newton fails, the operating point comes from 40 us of start-up from full supplies,
* which covers the wake-up and the soft-start (design note on operating points).
optran 1 1 1 100n 40u 0
set wr_singlescale
set wr_vecnames
save v(PASSA) i(VPROBEA) v(VOUTB) i(VPROBEB)

compose loads values 50u 5m
set tags = ( "50u" "5m" )
let index = 0
foreach tag $tags
  let load = loads[index]
  alterparam iload = $&load
  alterparam vac = 1
  alterparam iac = 0
  reset
  ac dec 20 0.1 1g
  set vplot = $curplot
  alterparam vac = 0
  alterparam iac = 1
  reset
  ac dec 20 0.1 1g
  set iplot = $curplot
  let a1 = {$vplot}.v(PASSA)
  let b1 = {$vplot}.i(VPROBEA)
  let c1 = {$iplot}.v(PASSA)
  let d1 = {$iplot}.i(VPROBEA)
  let tall = -1/(1-1/(2*(b1*c1 - a1*d1) + a1 + d1))
  wrdata reference_all_{$tag}.dat tall
  let a2 = {$vplot}.v(VOUTB)
  let b2 = {$vplot}.i(VPROBEB)
  let c2 = {$iplot}.v(VOUTB)
  let d2 = {$iplot}.i(VPROBEB)
  let touter = -1/(1-1/(2*(b2*c2 - a2*d2) + a2 + d2))
  wrdata reference_outer_{$tag}.dat touter
  destroy $vplot $iplot
  let index = index + 1
end
.endc
.end
