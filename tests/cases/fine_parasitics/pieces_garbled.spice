* A capacitor line with a missing value
C0 gp1_plate_1 VSS
