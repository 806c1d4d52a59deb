* Output current limit acting through the EA output
.subckt ldo_limit VIN VSS PBIAS EAOUT ISENSE
* SENSE CURRENT
* ISENSE is the drain current of the sense finger that ldo_pass draws inside the pass array.

* THRESHOLD FROM THE BIAS LINE
XMB NREF PBIAS VIN VIN sg13_hv_pmos w=8u l=4u ng=1         ; one finger of a mirror unit, 1 uA
XMRD NREF NREF VSS VSS sg13_hv_nmos w=2u l=4u ng=1
XMR ISENSE NREF VSS VSS sg13_hv_nmos w=24u l=4u ng=12       ; 12 uA threshold, onset 10.2 to 11.3 mA at 2 uA of bias

* EXCESS TO THE EA OUTPUT
* Below the threshold MR is in triode and holds ISENSE near VSS, so MD and MPD are off. Above it
* MD takes the excess and MPD sinks four times that from EAOUT against the EA's 12 uA tail, so M6
* lets go and M7 lifts the pass gate.
XMD ISENSE ISENSE VSS VSS sg13_hv_nmos w=2u l=4u ng=1
XMPD EAOUT ISENSE VSS VSS sg13_hv_nmos w=8u l=4u ng=4       ; 3 uA of excess outruns the tail, a short holds at 12.6 to 14.5 mA
.ends ldo_limit
