* Common-source gain stage
.subckt ldo_gain VIN VSS PBIAS IN OUT
XM6 OUT IN VSS VSS sg13_hv_nmos w=20u l=4u ng=10     ; ten units of M4 at its density for zero systematic offset, gm6 129 uS
XM7 OUT PBIAS VIN VIN sg13_hv_pmos w=20u l=4u ng=10  ; ten mirror units, 20 uA lifts the gate through Cc1 at start-up
.ends ldo_gain
