* The same bank, flat, as extraction writes it
.subckt bank LP LN B0 B1 VDD VSS
X0 net_1 B0__label3xt2 net_2 VSS__label5xt1 sg13_lv_nmos ad=0.5p pd=3u as=0.5p ps=3u w=2u l=0.13u pre_layout=0
X1 net_1 B0__label3xt4 VSS__label5xt2 VSS__label5xt1 sg13_lv_nmos ad=0.5p pd=3u as=0 ps=0 w=1u l=0.13u pre_layout=0
X2 net_3 B1 net_4 VSS sg13_lv_nmos ad=0.5p pd=3u as=0.5p ps=3u w=2u l=0.13u pre_layout=0
X3 net_5 VSS__label5xt7 net_6 VSS__label5xt1 sg13_lv_nmos ad=0.5p pd=3u as=0.5p ps=3u w=2u l=0.13u pre_layout=0
X4 VDD__label4xt0 VDD__label4xt1 VDD VDD sg13_lv_pmos ad=0.5p pd=3u as=0.5p ps=3u w=1u l=0.3u pre_layout=0
X5 LP__label0xt0 net_1 cap_cmim l=5u w=5u
R0 net_1 net_7 2.5
C0 LP__label0xt0 VSS 1.5f
.ends bank
