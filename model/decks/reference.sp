Whole regulator on transistors: output, PSRR and loop gain for the model's comparison
.include @header@
.include @netlist@
.include @top@
.param cextra=0 iload=50u vac=1 iac=0

* DC AND PSRR
VSUP SUP 0 DC {vdd} AC 1
RSUP SUP VIN 0.5
VREFSRC REFSRC 0 0.5
RREF REFSRC VREF 10k
.param ibias=2u
BBIAS IBIAS 0 I={ibias}*tanh(max(v(IBIAS),0)/0.1)
RBIAS IBIAS 0 100meg
VLSET LSET 0 {iload}
BLOAD VOUT 0 I=v(LSET)*tanh(max(v(VOUT),0)/0.1)
RLOAD VOUT 0 10meg
XDUT VIN 0 VREF IBIAS VIN VOUT READY ldo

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
* From an all-zero start, Newton's first step met a singular matrix at a divider node at ff_cold
* (the operating point then came from gmin stepping). Starting the three outputs at 1.2 V avoids it;
* the operating point itself does not change.
.nodeset v(VOUT)=1.2 v(VOUTA)=1.2 v(VOUTB)=1.2

.control
set num_threads=1
* Where Newton fails, the operating point comes from 40 us of start-up from full supplies,
* which covers the wake-up and the soft-start (design note on operating points).
optran 1 1 1 100n 40u 0
set wr_singlescale
set wr_vecnames
save v(VOUT) v(VIN) v(PASSA) i(VPROBEA) v(VOUTB) i(VPROBEB)

compose loads values 50u 5m
set tags = ( "50u" "5m" )
let index = 0
foreach tag $tags
  let load = loads[index]
  alterparam iload = $&load
  alterparam vac = 1
  alterparam iac = 0
  reset

  * STATIC OUTPUT
  op
  let vout = v(VOUT)
  wrdata reference_vout_{$tag}.dat vout

  * PSRR AND TIAN'S FIRST RUN
  ac dec 20 0.1 1g
  set vplot = $curplot
  let rejection = v(VOUT)/v(VIN)
  wrdata reference_psrr_{$tag}.dat rejection

  * TIAN'S SECOND RUN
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
