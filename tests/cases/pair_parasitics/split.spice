* SPICE3 file of a split extraction, for the pair_parasitics tests
C0 LP_drain_1 VSS 1f
C1 VSS LN_drain_1 1f **FLOATING
C2 LP_drain_1 LN_gate_poly_1 0.5f
C3 LN_gate_poly_2 LP_drain_2 0.25f
C4 LP_rail_1 LP_drain_1 7f
C5 LN_metal3_1 VSS 2f
C6 LN_rail_1 LP_rail_1 0.125f
