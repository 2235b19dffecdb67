* npn pair with 1 um emitters, in Magic's order
.subckt npn13G2_nx5 m1_n70_n157# a_n630_n626# w_n203_n494# a_n185_196#
X0 a_n185_196# w_n203_n494# a_1103_n90# a_n630_n626# npn13g2 le=70n we=1u
**devattr s=2520,388
.ends

.subckt npnpair C1 B1 C2 B2 E VSS
Xnpn13G2_nx5_0 E VSS B1 C1 npn13G2_nx5
Xnpn13G2_nx5_1 E VSS B2 C2 npn13G2_nx5
.ends
