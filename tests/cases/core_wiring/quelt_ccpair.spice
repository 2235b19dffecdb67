* Stand-in for the extracted pair
.subckt quelt_ccpair LP LN VSS
C1 LP LN 60f
R1 LP LN 20k
.ends quelt_ccpair
