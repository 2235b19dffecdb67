* pair cut off before its end
.subckt pair LP LN VSS
XMa1 LP LN VSS VSS sg13_lv_nmos w=2.5u l=0.13u ng=2
