LDO loop gain by Tian's method at two breaks
.include ../ip/ldo.spice

* KLU as the solver: with the planted fault of the shunt diode at ff_cold, the transient fallback of
* one operating point stopped with a timestep too small under the default solver and ended in 28 s
* under KLU (design note on simulation time).
.option klu
.param iload=50u vac=1 iac=0 cextra=0 light=0
.csparam light={light}

* SUPPLY AND REFERENCES
VSUP SUP 0 {vdd}
VREFSRC REFSRC 0 0.5
RREF REFSRC VREF 10k

* BREAK AT THE PASS DRAIN, EVERY LOOP PASSES
RSUPA SUP VINA 0.5
.param ibias=2u
BBIASA IBIASA 0 I={ibias}*tanh(max(v(IBIASA),0)/0.1)
RBIASA IBIASA 0 100meg
XALL VINA 0 VREF IBIASA VINA VOUTA READYA PASSA VOUTA ldo_open cextra={cextra}
VPROBEA PASSA VOUTA dc 0 ac {vac}
IPROBEA 0 PASSA dc 0 ac {iac}
BLOADA VOUTA 0 I={iload}*tanh(max(v(VOUTA),0)/0.1)
RLOADA VOUTA 0 10meg

* BREAK BETWEEN THE OUTPUT AND THE DIVIDER, OUTER LOOP ONLY
RSUPB SUP VINB 0.5
BBIASB IBIASB 0 I={ibias}*tanh(max(v(IBIASB),0)/0.1)
RBIASB IBIASB 0 100meg
XOUTER VINB 0 VREF IBIASB VINB VOUTB READYB VOUTB SENSEB ldo_open cextra={cextra}
VPROBEB VOUTB SENSEB dc 0 ac {vac}
IPROBEB 0 VOUTB dc 0 ac {iac}
BLOADB VOUTB 0 I={iload}*tanh(max(v(VOUTB),0)/0.1)
RLOADB VOUTB 0 10meg

.control
set num_threads=1
* Where Newton fails, the operating point comes from 40 us of start-up from full supplies,
* which covers the wake-up and the soft-start (design note on operating points). Its largest step
* is 20 ns, the transient benches' own: at 40 and 100 ns the fallback stopped with a timestep too
* small at ff_cold with the planted fault of Cf2 (design note on simulation time).
optran 1 1 1 20n 40u 0
set wr_singlescale
set wr_vecnames
save v(PASSA) i(VPROBEA) v(VOUTB) i(VPROBEB) v(SENSEB) v(xouter.fb)

* LOADS
* light = 1 runs below the specified range, for the minimum-load table.
if light = 1
  compose loads values 0 10u 25u
  set tags = ( "0" "10u" "25u" )
else
  compose loads values 50u 150u 500u 1.5m 5m
  set tags = ( "50u" "150u" "500u" "1m5" "5m" )
end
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
  let re_t = real(tall)
  let im_t = imag(tall)
  wrdata loop_all_{$tag}.dat re_t im_t
  let a2 = {$vplot}.v(VOUTB)
  let b2 = {$vplot}.i(VPROBEB)
  let c2 = {$iplot}.v(VOUTB)
  let d2 = {$iplot}.i(VPROBEB)
  let touter = -1/(1-1/(2*(b2*c2 - a2*d2) + a2 + d2))
  let re_t = real(touter)
  let im_t = imag(touter)
  wrdata loop_outer_{$tag}.dat re_t im_t
  if index = 0
    let h = {$vplot}.v(xouter.fb)/{$vplot}.v(SENSEB)
    let re_h = real(h)
    let im_h = imag(h)
    wrdata divider.dat re_h im_h
  end
  destroy $vplot $iplot
  let index = index + 1
end
.endc
.end
