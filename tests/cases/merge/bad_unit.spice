* hand-written case: a size with a unit the script does not know
.subckt odd A B G
X0 A G B B sg13_hv_pmos ad=1p pd=4u as=1p ps=4u w=2q l=0.5u
.ends odd
