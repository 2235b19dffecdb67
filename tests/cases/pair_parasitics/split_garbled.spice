* Split extraction with a capacitor of five words
C0 LP_drain_1 VSS 1f 2f
