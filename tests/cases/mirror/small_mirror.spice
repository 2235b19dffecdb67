* One reference unit and two output units, as the quelt package writes them
.subckt quelt_pmirror VDD IBIAS OUT VSS
XR1 IBIAS IBIAS VDD VDD sg13_lv_pmos w=12u l=0.3u ng=2
XO1 OUT IBIAS VDD VDD sg13_lv_pmos w=12u l=0.3u ng=2
XO2 OUT IBIAS VDD VDD sg13_lv_pmos w=12u l=0.3u ng=2
.ends quelt_pmirror
