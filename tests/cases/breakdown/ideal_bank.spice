* Ideal bank for the breakdown tests
* One pair of the unit deck's 10 um reference MIMs with 2 fF between their switch nodes, and
* 3 fF across the tank and 2 fF from each tank node to VSS, the same at every code.
.subckt quelt_capbank3 LP LN B0 B1 B2 VB VDD VSS
XCP LP sp cap_cmim w=10u l=10u
XCN LN sn cap_cmim w=10u l=10u
Cw0 sp sn 2e-15
Cw1 LP LN 3e-15
Cw2 LP VSS 2e-15
Cw3 LN VSS 2e-15
Rhold0 sp VB 1e9
Rhold1 sn VB 1e9
.ends quelt_capbank3
