* Capacitors of the tanks only
C0 LP_top_plate_1 VSS 4f
C1 LN_top_plate_1 VSS 4f
