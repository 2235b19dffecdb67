* Two gates on LP and one on LN, with their capacitors split over sub-nodes
.subckt quelt_finecap LP LN VTUNE VDD VSS
X1 LP__label1 gp1 cap_cmim l=10u w=10u
X2 LP__label2 gp2 cap_cmim l=10u w=10u
X3 LN gn1 cap_cmim l=10u w=10u
X4 gp1__a_1 t19 VSS rppd l=60u w=0.5u postsim=1
X5 gp2 t9 VSS rppd l=60u w=0.5u postsim=1
X6 gn1 t19__a_2 VSS rppd l=60u w=0.5u postsim=1
X7 t9 t19 VSS rppd l=8u w=0.5u postsim=1
X8 VTUNE gp1 VTUNE VSS sg13_lv_nmos w=1u l=0.2u pre_layout=0
Rw1 gp1 gp1__a_1 0.5
Rw2 t19 t19__a_2 0.1
Rw3 LP LP__label1 0.01
Rw4 LP LP__label2 0.01
Rfloat0 net_1_2 0 1e15
Cw1 gp1 VSS 2f
Cw2 gp1__a_1 VSS 1e-15
Cw3 gp1 VTUNE__label4xn1 0.5f
Cw4 gp1 gn1 0.25f
Cw5 gp1 gp2 0.125f
Cw6 gp1 LP__label1 0.75f
Cw7 gp1 t9 0.0625f
Cw8 gp2 0 4f
Cw9 LP VSS 1.5f
Cw10 gp1 net_1_2 0.03f
.ends quelt_finecap
