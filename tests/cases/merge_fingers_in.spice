* pair, extracted
.subckt pair D G S VSS
X0 D G S VSS sg13_lv_nmos ad=0.4p pd=2.4u as=0.6p ps=3.6u w=2u l=0.13u pre_layout=0
X1 S G D VSS sg13_lv_nmos ad=0.6p pd=3.6u as=0.4p ps=2.4u w=2u l=0.13u pre_layout=0
X2 D G S VSS sg13_lv_nmos ad=0.4p pd=2.4u as=0.2p ps=1.2u w=2u l=0.13u pre_layout=0
X3 VSS VSS VSS VSS sg13_lv_nmos ad=0.4p pd=2.4u as=0.4p ps=2.4u w=2u l=0.13u pre_layout=0
X4 D G S VSS sg13_lv_nmos ad=0.4p pd=2.4u as=0.4p ps=2.4u w=1u l=0.13u pre_layout=0
X5 D VSS S VSS rppd l=10u w=1u b=0
Cw0 D G 1.5e-15
.ends pair
