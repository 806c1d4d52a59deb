* On-chip output capacitor, 200 pF
.subckt ldo_cout OUT VSS
XC1 OUT VSS cap_cmim w=57.7u l=57.7u  ; 5 pF units, under the 5625 um2 limit of one MIM
XC2 OUT VSS cap_cmim w=57.7u l=57.7u
XC3 OUT VSS cap_cmim w=57.7u l=57.7u
XC4 OUT VSS cap_cmim w=57.7u l=57.7u
XC5 OUT VSS cap_cmim w=57.7u l=57.7u
XC6 OUT VSS cap_cmim w=57.7u l=57.7u
XC7 OUT VSS cap_cmim w=57.7u l=57.7u
XC8 OUT VSS cap_cmim w=57.7u l=57.7u
XC9 OUT VSS cap_cmim w=57.7u l=57.7u
XC10 OUT VSS cap_cmim w=57.7u l=57.7u
XC11 OUT VSS cap_cmim w=57.7u l=57.7u
XC12 OUT VSS cap_cmim w=57.7u l=57.7u
XC13 OUT VSS cap_cmim w=57.7u l=57.7u
XC14 OUT VSS cap_cmim w=57.7u l=57.7u
XC15 OUT VSS cap_cmim w=57.7u l=57.7u
XC16 OUT VSS cap_cmim w=57.7u l=57.7u
XC17 OUT VSS cap_cmim w=57.7u l=57.7u
XC18 OUT VSS cap_cmim w=57.7u l=57.7u
XC19 OUT VSS cap_cmim w=57.7u l=57.7u
XC20 OUT VSS cap_cmim w=57.7u l=57.7u
XC21 OUT VSS cap_cmim w=57.7u l=57.7u
XC22 OUT VSS cap_cmim w=57.7u l=57.7u
XC23 OUT VSS cap_cmim w=57.7u l=57.7u
XC24 OUT VSS cap_cmim w=57.7u l=57.7u
XC25 OUT VSS cap_cmim w=57.7u l=57.7u
XC26 OUT VSS cap_cmim w=57.7u l=57.7u
XC27 OUT VSS cap_cmim w=57.7u l=57.7u
XC28 OUT VSS cap_cmim w=57.7u l=57.7u
XC29 OUT VSS cap_cmim w=57.7u l=57.7u
XC30 OUT VSS cap_cmim w=57.7u l=57.7u
XC31 OUT VSS cap_cmim w=57.7u l=57.7u
XC32 OUT VSS cap_cmim w=57.7u l=57.7u
XC33 OUT VSS cap_cmim w=57.7u l=57.7u
XC34 OUT VSS cap_cmim w=57.7u l=57.7u
XC35 OUT VSS cap_cmim w=57.7u l=57.7u
XC36 OUT VSS cap_cmim w=57.7u l=57.7u
XC37 OUT VSS cap_cmim w=57.7u l=57.7u
XC38 OUT VSS cap_cmim w=57.7u l=57.7u
XC39 OUT VSS cap_cmim w=57.7u l=57.7u
XC40 OUT VSS cap_cmim w=57.7u l=57.7u
.ends ldo_cout
