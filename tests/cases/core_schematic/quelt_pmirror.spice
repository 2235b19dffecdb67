* Stand-in for the mirror's written subcircuit
.subckt quelt_pmirror VDD IBIAS OUT VSS
XR1 IBIAS IBIAS VDD VDD sg13_lv_pmos w=12u l=0.3u ng=2
.ends quelt_pmirror
