* No divider MIM on either base
.subckt quelt_vco_drv INP INN OUTP OUTN VCC IBD VSS
XQ1 OUTN bp tail VSS npn13g2 nx=10
XQ2 OUTP bn tail VSS npn13g2 nx=10
XQ3A IBD bp replica VSS npn13g2 nx=1
XQ3B IBD bn replica VSS npn13g2 nx=1
X1 bp__t1 INP__t0 cap_cmim l=10.8u w=10.8u
X3 bn__t1 INN__t0 cap_cmim l=10.8u w=10.8u
X5 bias bp__t0 VSS rppd l=3.6u w=1u
X6 bias bn__t0 VSS rppd l=3.6u w=1u
Rw1 INP INP__t0 0.5
Rw2 INN INN__t0 0.25
Rw3 bp bp__t0 0.001
Rw4 bp__t0 bp__t1 54
Rw5 bp__t0 bp__t2 137
Rw6 bp__t1 bp__t2 1
Rw7 bn bn__t0 0.001
Rw8 bn__t0 bn__t1 10
Rw9 bn__t1 bn__t2 2
Rw10 VSS__t1 VSS 4
Rw11 VSS__t1 VSS 12
Rw12 VSS__t2 VSS__n1 2
Rw13 VSS__n1 VSS 3
Rfloat0 net_1 0 1e15
Cw1 INP VSS__t1 1f
Cw2 INP__t0 bp__t1 0.5f
Cw3 bp__t1 tail 2f
Cw4 bp__t2 VSS 4f
Cw5 bn bias 0.25f
Cw6 tail VSS 8f
Cw7 bp__t1 bp__t2 0.125f
.ends quelt_vco_drv
