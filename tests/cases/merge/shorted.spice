* hand-written case: two dummy fingers with source and drain on one net
.subckt dummy A G
X0 A G A A sg13_hv_pmos ad=1p pd=4u as=2p ps=8u w=2u l=0.5u pre_layout=0
X1 A G A A sg13_hv_pmos ad=3p pd=12u as=4p ps=16u w=2u l=0.5u pre_layout=0
.ends dummy
