* A split extraction with no capacitor
X0 VTUNE gp1_gate_poly_1 VTUNE VSS sg13_lv_nmos w=2u l=0.25u
