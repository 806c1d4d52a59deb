* hand-written case: four devices on the same nets that must stay apart: another length,
* another finger width, another bulk and another model
.subckt unlike A B G VSS
X0 A G B B sg13_hv_pmos ad=1p pd=4u as=1p ps=4u w=2u l=0.5u pre_layout=0
X1 A G B B sg13_hv_pmos ad=1p pd=4u as=1p ps=4u w=2u l=1u pre_layout=0
X2 A G B B sg13_hv_pmos ad=1p pd=4u as=1p ps=4u w=3u l=0.5u pre_layout=0
X3 A G B VSS sg13_hv_pmos ad=1p pd=4u as=1p ps=4u w=2u l=0.5u pre_layout=0
X4 A G B B sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=0.5u pre_layout=0
.ends unlike
