* pair layout with one finger of device B missing
.subckt pair LP LN VSS
X0 VSS VSS VSS VSS sg13_lv_nmos ad=0.425p pd=3.18u as=1p ps=4u w=1.25u l=0.13u
X1 LP LN VSS VSS sg13_lv_nmos ad=0.2375p pd=1.63u as=0.425p ps=3.18u w=1.25u l=0.13u
X2 VSS LN LP VSS sg13_lv_nmos ad=0.425p pd=3.18u as=0.2375p ps=1.63u w=1.25u l=0.13u
X3 LP LN VSS VSS sg13_lv_nmos ad=0.2375p pd=1.63u as=0.425p ps=3.18u w=1.25u l=0.13u
X4 VSS LN LP VSS sg13_lv_nmos ad=0.425p pd=3.18u as=0.2375p ps=1.63u w=1.25u l=0.13u
X5 LN LP VSS VSS sg13_lv_nmos ad=0.2375p pd=1.63u as=0.425p ps=3.18u w=1.25u l=0.13u
X6 VSS LP LN VSS sg13_lv_nmos ad=0.425p pd=3.18u as=0.2375p ps=1.63u w=1.25u l=0.13u
X7 LN LP VSS VSS sg13_lv_nmos ad=0.2375p pd=1.63u as=0.425p ps=3.18u w=1.25u l=0.13u
+ 
C0 LP LN 1.1f
.ends
