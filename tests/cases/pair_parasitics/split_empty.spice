* Split extraction with no capacitor
X0 LP_drain_1 LN_gate_poly_1 VSS VSS sg13_lv_nmos w=1u l=0.13u
