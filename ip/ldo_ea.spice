* Error amplifier with the shunt branch at its output
.subckt ldo_ea VIN VSS PBIAS INP INN OUT SS
* TAIL
XM8 TAIL PBIAS VIN VIN sg13_hv_pmos w=96u l=4u ng=12  ; six mirror units, 12 uA

* INPUT PAIR
XM2 DIODE INP TAIL VIN sg13_hv_pmos w=24u l=2u ng=4  ; 6 uA at gm/ID 9.3, gm2 56 uS, 48 um2 for offset
XM3 OUT INN TAIL VIN sg13_hv_pmos w=24u l=2u ng=4
XM2B DIODE SS TAIL VIN sg13_hv_pmos w=24u l=2u ng=4  ; soft-start input, the size of M2 so that below VREF it takes the tail as M2 would

* MIRROR LOAD
XM4 DIODE DIODE VSS VSS sg13_hv_nmos w=6u l=4u ng=4  ; four fingers for a common centroid, gm/ID 6.45 as M6
XM5 OUT DIODE VSS VSS sg13_hv_nmos w=6u l=4u ng=4

* SHUNT BRANCH
XM10 SHUNT PBIAS VIN VIN sg13_hv_pmos w=16u l=4u ng=2 ; one mirror unit, 2 uA
XM9 SHUNT SHUNT VSS VSS sg13_hv_nmos w=4u l=1u ng=1  ; 2 uA at gm/ID 14.8, gm9 30 uS sets the mid-band gain gm2/gm9 = 1.9
XCS1 OUT SHUNT cap_cmim w=51.6u l=51.6u              ; Cs 24 pF in six 4 pF units, gm9/(2 pi Cs) = 200 kHz
XCS2 OUT SHUNT cap_cmim w=51.6u l=51.6u
XCS3 OUT SHUNT cap_cmim w=51.6u l=51.6u
XCS4 OUT SHUNT cap_cmim w=51.6u l=51.6u
XCS5 OUT SHUNT cap_cmim w=51.6u l=51.6u
XCS6 OUT SHUNT cap_cmim w=51.6u l=51.6u
.ends ldo_ea
