* Two-unit bank with a dummy and a mirror device, written hierarchically
.subckt unit LP LN EN VSS
XCP LP SP cap_cmim w=5u l=5u
XCN LN SN cap_cmim w=5u l=5u
XSW SP EN SN VSS sg13_lv_nmos w=8u l=0.13u ng=4
XDP SP EN VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends unit
.subckt bank LP LN B0 B1 VDD VSS
XU1 LP LN B0 VSS unit
XU2 LP LN B1 VSS unit
XD1 VSS VSS VSS VSS unit
XM1 VDD VDD VDD VDD sg13_lv_pmos w=2u l=0.3u ng=2
.ends bank
