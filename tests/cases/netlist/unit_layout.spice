* switched unit as Magic extracts it: one device a finger, internal nets unnamed
.subckt unit LP LN EN VB VDD VSS
X0 a_20_30# EN a_10_40# VSS sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u
X1 a_10_40# EN VSS VSS sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u
X2 a_15_1# EN VB VDD sg13_lv_pmos ad=95f pd=0.88u as=0.17p ps=1.68u w=0.5u l=0.13u
X3 a_10_40# EN a_20_30# VSS sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u
X4 LN a_20_30# cap_cmim l=7.6u w=7.6u
X5 a_10_40# EN a_20_30# VSS sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u
X6 a_10_40# a_15_1# VSS rppd l=20u w=0.5u
X7 a_20_30# a_15_1# VSS rppd l=20u w=0.5u
X8 a_20_30# EN a_10_40# VSS sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u
X9 VSS EN a_20_30# VSS sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u
X10 VB EN a_15_1# VDD sg13_lv_pmos ad=0.17p pd=1.68u as=95f ps=0.88u w=0.5u l=0.13u
X11 LP a_10_40# cap_cmim l=7.6u w=7.6u
C0 LP VSS 2.1f
.ends
