* Unit in the extracted form, one device of each class, for the classification test
.subckt quelt_capunit LP LN EN VB VDD VSS
X0 LP sp cap_cmim l=4.9u w=4.9u
X1 LN sn__a_18_34t0 cap_cmim l=4.9u w=4.9u
X2 sp__a_15_42t6 EN__label2xt3 sn__a_18_34t4 VSS__label5xt9 sg13_lv_nmos w=2.45u l=0.13u
X3 sp__a_15_42t1 EN__label2xt2 VSS__label5xt10 VSS__label5xt9 sg13_lv_nmos w=1u l=0.13u
X4 sp__a_15_42t0 pu__a_1_1t0 VSS__label5xt0 rppd l=20u w=0.5u
X5 pu__a_1_1t1 EN__label2xt1 VB__label3xt1 VDD sg13_lv_pmos w=0.5u l=0.13u
X6 VSS EN VSS VSS sg13_lv_nmos w=1u l=0.13u
Rw0 sp sp__a_15_42t6 9.2
Cw0 sp sn__a_18_34t0 1e-16
Cw1 sp VSS 2e-16
Cw2 sp LP 3e-16
Cw3 LP LN 4e-16
Cw4 LN EN 5e-16
Cw5 EN VSS 6e-16
.ends quelt_capunit
