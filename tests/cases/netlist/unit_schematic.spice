* switched unit subcircuit, a four-finger switch
.subckt unit LP LN EN VB VDD VSS
XCP LP SP cap_cmim w=7.6u l=7.6u
XCN LN SN cap_cmim w=7.6u l=7.6u
XSW SP EN SN VSS sg13_lv_nmos w=20u l=0.13u ng=4
XDP SP EN VSS VSS sg13_lv_nmos w=1u l=0.13u
XDN SN EN VSS VSS sg13_lv_nmos w=1u l=0.13u
XRP SP PU VSS rppd w=0.5u l=20u b=0
XRN SN PU VSS rppd w=0.5u l=20u b=0
XPB PU EN VB VDD sg13_lv_pmos w=1u l=0.13u ng=2
.ends unit
