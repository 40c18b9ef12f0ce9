* A finger without the junction areas and perimeters that the others of its device give
.subckt pair A B G S BULK
X1 A G S BULK sg13_hv_nmos ad=1p pd=4u as=2p ps=6u w=10u l=1u pre_layout=0
X2 S G A BULK sg13_hv_nmos ad=4p pd=10u as=8p ps=20u w=10u l=1u pre_layout=0
X3 A G S BULK sg13_hv_nmos w=5u l=1u pre_layout=0
X4 A G S BULK sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=10u l=2u pre_layout=0
X5 A G S S sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=10u l=1u pre_layout=0
X6 A G S BULK sg13_hv_pmos ad=1p pd=4u as=1p ps=4u w=10u l=1u pre_layout=0
X7 A B S BULK sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=10u l=1u pre_layout=0
X8 b g s bulk sg13_hv_pmos w=4u l=0.5u ng=2
X9 B G S BULK sg13_hv_pmos
+ w=2u l=0.5u
X10 A B cap_cmim w=10u l=10u
X11 A S BULK rppd w=0.5u l=10u b=0
C1 A B 1.5f
R1 S 0 1e15
.ends pair
