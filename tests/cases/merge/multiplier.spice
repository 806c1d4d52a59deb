* hand-written case: a multiplier
.subckt mult A B G
X0 A G B B sg13_hv_pmos ad=1p pd=4u as=1p ps=4u w=2u l=0.5u m=2
.ends mult
