Whole regulator on transistors: static output and PSRR for the model's comparison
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

* START OF THE OPERATING POINT
* From an all-zero start, Newton's first step met a singular matrix at a divider node at ff_cold
* (the operating point then came from gmin stepping). Starting the output at 1.2 V avoids it; the
* operating point itself does not change.
.nodeset v(VOUT)=1.2

* The AC run keeps its operating point (keepopinfo), which gives the static output without an
* operating point of its own.
.option keepopinfo

.control
set num_threads=1
* Where Newton fails, the operating point comes from 40 us of start-up from full supplies,
* which covers the wake-up and the soft-start (design note on operating points).
optran 1 1 1 100n 40u 0
set wr_singlescale
set wr_vecnames
save v(VOUT) v(VIN)

compose loads values 50u 5m
set tags = ( "50u" "5m" )
let index = 0
foreach tag $tags
  let load = loads[index]
  alterparam iload = $&load
  reset

  * PSRR
  ac dec 20 0.1 1g
  set acplot = $curplot
  let rejection = v(VOUT)/v(VIN)
  wrdata reference_psrr_{$tag}.dat rejection

  * STATIC OUTPUT, FROM THE OPERATING POINT OF THAT RUN
  setplot previous
  let vout = v(VOUT)
  wrdata reference_vout_{$tag}.dat vout
  setplot $acplot
  destroy $acplot
  let index = index + 1
end
.endc
.end
