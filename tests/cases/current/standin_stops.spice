* Current bench stand-in whose transient stops at 17.5 ns
.subckt quelt_vco VDD VSS IBIAS B0 B1 B2 VTUNE LP LN LCT VCC IBD OUTP OUTN

* Reference branch for the bench's 100 uA sink
RREF VDD IBIAS 2k

* Tank nodes driven in antiphase about 0.5 V, rising through zero 50 ps after each 100 ps, the amplitude falling by decay each ns
BP DRIVEP VSS V = 0.5 + amplitude * (1 - decay * time * 1e9) * sin(2 * pi * 10e9 * (time - 50p))
BN DRIVEN VSS V = 0.5 - amplitude * (1 - decay * time * 1e9) * sin(2 * pi * 10e9 * (time - 50p))
RP DRIVEP LP 0.01
RN DRIVEN LN 0.01

* Supply current of the code, with a part that dies away over 10 ns
BDD VDD VSS I = base + step * (v(B0) + 2 * v(B1) + 4 * v(B2)) / 1.2 + fading * exp(-time / 10n)
BSTOP STOP VSS V = ln(17.5n - time)
RSTOP STOP VSS 1k

* Loads on the other pins
RTUNE VTUNE VSS 1meg
RIBD IBD VSS 10k
RCC VCC VSS 10k
ROUT OUTP OUTN 1k
ROUTP OUTP VSS 1meg
.ends quelt_vco
