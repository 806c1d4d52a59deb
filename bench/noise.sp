LDO output noise at 5 mA, with a check of rhigh thermal noise
.include ../ip/ldo.spice

* SUPPLY AND REFERENCES
VSUP SUP 0 DC {vdd} AC 1
RSUP SUP VIN 0.5
VREFSRC REFSRC 0 0.5
RREF REFSRC VREF 10k
.param ibias=2u
BBIAS IBIAS 0 I={ibias}*tanh(max(v(IBIAS),0)/0.1)   ; bias sink that loses its current near ground
RBIAS IBIAS 0 100meg

* LOAD
VLSET LSET 0 5m
BLOAD VOUT 0 I=v(LSET)*tanh(max(v(VOUT),0)/0.1)
RLOAD VOUT 0 10meg

XDUT VIN 0 VREF IBIAS VIN VOUT READY ldo

* RHIGH CHECK
* One divider unit carrying the divider current of 40 uA, fed from an ideal current source so
* that the unit's own thermal noise is all that reaches RTOP.
IRT 0 RTOP DC 40u AC 1
XRT RTOP RBOTTOM 0 rhigh w=5u l=9u b=0
VRT RBOTTOM 0 1.1
BTEMP TEMPC 0 V=temper

.control
set num_threads=1
* Where Newton fails, the operating point comes from 40 us of start-up from full supplies,
* which covers the wake-up and the soft-start (design note on operating points).
optran 1 1 1 100n 40u 0
set wr_singlescale
set wr_vecnames
save v(VOUT) v(RTOP) v(RBOTTOM) v(TEMPC) onoise_spectrum inoise_spectrum onoise_total inoise_total

* OPERATING POINT
op
let vout_op = v(VOUT)
let r_dc = (v(RTOP) - v(RBOTTOM))/40u
let kelvin = v(TEMPC) + 273.15
set kelvin = "$&kelvin"
echo "vout_op_v = $&vout_op"
echo "rhigh_unit_ohm = $&r_dc"

* OUTPUT NOISE
* Measure does not take noise plots, so the sweep lands exactly on the frequencies read
noise v(VOUT) VSUP dec 1 10k 1meg
setplot noise1
if abs(frequency[1]/100k - 1) < 1e-9
  let vn_10k_nv = onoise_spectrum[0]*1e9
  let vn_100k_nv = onoise_spectrum[1]*1e9
  let vn_1meg_nv = onoise_spectrum[2]*1e9
  echo "vn_10k_nv = $&vn_10k_nv"
  echo "vn_100k_nv = $&vn_100k_nv"
  echo "vn_1meg_nv = $&vn_1meg_nv"
else
  echo "noise: sweep missed 100 kHz, no figure"
end

* RHIGH AGAINST 4KTR
* Compared at 10 MHz, above the 1/f corner of the unit; the small-signal resistance comes from an
* AC run so that the voltage coefficient of rhigh does not bias the ratio.
ac lin 1 10meg 10meg
let r_ac = abs(v(RTOP))
set r_ac = "$&r_ac"
noise v(RTOP) IRT dec 1 100k 10meg
setplot noise3
if abs(frequency[2]/10meg - 1) < 1e-9
  let thermal = 4*1.380649e-23*$kelvin*$r_ac
  let ratio = onoise_spectrum[2]^2/thermal
  let ratio_100k = onoise_spectrum[0]^2/thermal
  echo "rhigh_ac_ohm = $r_ac"
  echo "rhigh_noise_ratio = $&ratio"
  echo "rhigh_noise_ratio_100k = $&ratio_100k"
else
  echo "noise: rhigh sweep missed 10 MHz, no figure"
end

* DENSITY FOR THE DATASHEET
* Third noise run, so its spectrum is plot noise5 (each run adds a spectrum and an integral).
noise v(VOUT) VSUP dec 10 100 100meg
setplot noise5
if length(frequency) = 61 & abs(frequency[0]/100 - 1) < 1e-9
  wrdata noise_density.dat onoise_spectrum
else
  echo "noise: density sweep not found in plot noise5, no file written"
end
.endc
.end
