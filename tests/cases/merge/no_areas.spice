* hand-written case: a transistor with no junction areas
.subckt bare A B G
X0 A G B B sg13_hv_pmos w=2u l=0.5u
.ends bare
