* A subcircuit under another name, which the deck can't find
.subckt quelt_other VDD IBIAS OUT VSS
XR1 IBIAS IBIAS VDD VDD sg13_lv_pmos w=12u l=0.3u ng=2
.ends quelt_other
