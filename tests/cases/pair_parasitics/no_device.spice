* Wiring and no device
.subckt quelt_ccpair LP LN VSS
Cw0 LP LN 1f
.ends quelt_ccpair
