* pair subcircuit, two units a device
.subckt pair LP LN VSS
XMa1 LP LN VSS VSS sg13_lv_nmos w=2.5u l=0.13u ng=2
XMa2 LP LN VSS VSS sg13_lv_nmos w=2.5u l=0.13u ng=2
XMb1 LN LP VSS VSS sg13_lv_nmos w=2.5u l=0.13u ng=2
XMb2 LN LP VSS VSS sg13_lv_nmos w=2.5u l=0.13u ng=2
.ends pair
