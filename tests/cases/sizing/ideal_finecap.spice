* Ideal fine array for the cell deck's hand check
* 30 fF and 100 kohm across the tank and 40 fF from each tank node to VSS give 50 fF and 10 uS
* differential; VTUNE and VDD see only resistors, so nothing changes with VTUNE.
.subckt quelt_finecap LP LN VTUNE VDD VSS
cacross LP LN 30f
cp LP VSS 40f
cn LN VSS 40f
racross LP LN 100k
rtune VTUNE VSS 1meg
rsupply VDD VSS 1meg
.ends quelt_finecap
