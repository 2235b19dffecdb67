* Ideal unit for the breakdown tests
* Two MIMs of the unit deck's 10 um reference, 2 fF from SP to SN and 4 fF from each switch
* node to VSS, so C_x = 2 + 4 / 2 = 4 fF. The tank nodes add 1 fF across and 2 fF each to
* VSS, 2 fF in all across the tank. There is no switch, so the unit reads the same on and off.
.subckt quelt_capunit LP LN EN VB VDD VSS
XCP LP sp cap_cmim w=10u l=10u
XCN LN sn__a_10_20t0 cap_cmim w=10u l=10u
Cw0 sp sn__a_10_20t0 2e-15
Cw1 sp VSS 4e-15
Cw2 sn__a_10_20t0 VSS 4e-15
Cw3 LP LN 1e-15
Cw4 LP VSS 2e-15
Cw5 LN VSS 2e-15
Rhold0 sp VB 1e9
Rhold1 sn__a_10_20t0 VB 1e9
.ends quelt_capunit
