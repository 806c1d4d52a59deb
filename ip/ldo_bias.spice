* PMOS bias line from the bench current
.subckt ldo_bias VIN IBIAS
XM1 IBIAS IBIAS VIN VIN sg13_hv_pmos w=2u l=4u ng=1  ; mirror unit, 2 uA at gm/ID 3.6, long for output resistance
.ends ldo_bias
