* hand-written case: a subcircuit that never ends
.subckt open A B G
X0 A G B B sg13_hv_pmos ad=1p pd=4u as=1p ps=4u w=2u l=0.5u
