* hand-written case: a PMOS of three fingers, drawn with alternating source and drain, a lone
* NMOS of the same size on other nets, and a capacitor
.subckt pair A B G VSS
X0 A G B B sg13_hv_pmos ad=1p pd=4u as=2p ps=8u w=2u l=0.5u pre_layout=0
X1 B G A B sg13_hv_pmos ad=3p pd=12u as=5p ps=20u w=2u l=0.5u pre_layout=0
X2 A G B B sg13_hv_pmos ad=7p pd=28u as=11p ps=44u w=2u l=0.5u pre_layout=0
X3 A G VSS VSS sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=0.5u pre_layout=0
Cw0 A B 1.5e-15
.ends pair
