* PMOS bias line from the bench current
.subckt ldo_bias VIN IBIAS PBIAS
XM1 IBIAS PBIAS VIN VIN sg13_hv_pmos w=2u l=4u ng=1  ; mirror unit, 2 uA at gm/ID 3.6, long for output resistance
XRF IBIAS PBIAS VIN rhigh w=1u l=10u b=0             ; gate filter for the bench current's noise, 14 kohm against about 4 pF of mirror gates
.ends ldo_bias
