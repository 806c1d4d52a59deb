* PMOS bias line from the bench current
.subckt ldo_bias VIN IBIAS
XM1 IBIAS IBIAS VIN VIN sg13_hv_pmos w=16u l=4u ng=2  ; mirror unit, 2 uA at 0.125 uA/um so M7's vdsat stays 0.2 V under its vds at ff_hot
.ends ldo_bias
