* Ideal top mirror for the sizing tests
* 4.6 mA from VDD into OUT whatever its voltage, and IBIAS held near a diode's level by 5 kohm.
.subckt quelt_pmirror VDD IBIAS OUT VSS
itail VDD OUT 4.6m
rbias VDD IBIAS 5k
.ends quelt_pmirror
