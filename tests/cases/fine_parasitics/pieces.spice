* Split extraction of two gates a side and their tank pieces, for the piece sums
X0 VTUNE gp1_gate_poly_1 VTUNE VSS sg13_lv_nmos w=2u l=0.25u
C0 gp1_plate_1 VSS 3f
C1 gp2_plate_1 VSS 1f
C2 gp1_gate_poly_1 VTUNE 0.5f
C3 gp1_gate_poly_2 gn1_gate_poly_1 0.25f
C4 gp1_plate_1 gp2_plate_1 2f
C5 gp1_plate_1 LP_top_plate_1 1.5f
C6 gn1_band_metal1_1 a_100_200# 0.125f **FLOATING
C7 LP_top_plate_1 VSS 4f
C8 LN_topmetal1_strap_1 0 0.5f
C9 LP_top_plate_2 gn1_plate_1 0.0625f
C10 gp1_plate_1 gp1_metal5_wire_1 7f
C11 LP_topmetal1_strap_1 LN_top_plate_1 0.03f
