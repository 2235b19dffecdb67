* two-unit bank as Magic extracts it: flat, internal nets unnamed
.subckt bank LP LN B0 B1 VSS
X0 LP a_1_1# cap_cmim l=5u w=5u
X1 a_1_1# B0 LN VSS sg13_lv_nmos w=2u l=0.13u
X2 LP a_2_2# cap_cmim l=5u w=5u
X3 a_2_2# B1 LN VSS sg13_lv_nmos w=2u l=0.13u
X4 a_3_3# a_4_4# cap_cmim l=5u w=5u
X5 a_4_4# VSS a_5_5# VSS sg13_lv_nmos w=2u l=0.13u
.ends
