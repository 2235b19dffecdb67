* The same cell with wire capacitors and resistors on labelled sub-nodes, as an extraction writes them
.subckt quelt_finecap LP LN VTUNE VDD VSS
XL1 VSS T1 VSS rppd w=0.5u l=8u b=0
XL2 T1 T2 VSS rppd w=0.5u l=8u b=0
XL3 T2 T3 VSS rppd w=0.5u l=8u b=0
XL4 T3 T4 VSS rppd w=0.5u l=8u b=0
XL5 T4 T5 VSS rppd w=0.5u l=8u b=0
XL6 T5 T6 VSS rppd w=0.5u l=8u b=0
XL7 T6 T7 VSS rppd w=0.5u l=8u b=0
XL8 T7 T8 VSS rppd w=0.5u l=8u b=0
XL9 T8 T9 VSS rppd w=0.5u l=8u b=0
XL10 T9 T10 VSS rppd w=0.5u l=8u b=0
XL11 T10 T11 VSS rppd w=0.5u l=8u b=0
XL12 T11 T12 VSS rppd w=0.5u l=8u b=0
XL13 T12 T13 VSS rppd w=0.5u l=8u b=0
XL14 T13 T14 VSS rppd w=0.5u l=8u b=0
XL15 T14 T15 VSS rppd w=0.5u l=8u b=0
XL16 T15 T16 VSS rppd w=0.5u l=8u b=0
XL17 T16 T17 VSS rppd w=0.5u l=8u b=0
XL18 T17 T18 VSS rppd w=0.5u l=8u b=0
XL19 T18 T19 VSS rppd w=0.5u l=8u b=0
XL20 T19 VDD VSS rppd w=0.5u l=8u b=0
XCP1 LP__label1 GP1 cap_cmim w=5u l=5u
XRP1 GP1 T10 VSS rppd w=0.5u l=20u b=0
XMP1_1 VTUNE GP1__a_1 VTUNE VSS sg13_lv_nmos w=2u l=0.25u ng=2
XCN1 LN GN1 cap_cmim w=5u l=5u
XRN1 GN1 T10 VSS rppd w=0.5u l=20u b=0
XMN1_1 VTUNE GN1 VTUNE VSS sg13_lv_nmos w=2u l=0.25u ng=2
Rw1 LP LP__label1 0.01
Rw2 GP1 GP1__a_1 1
Cw1 GP1 VSS 2f
Cw2 GN1 VSS 2f
Cw3 GP1__a_1 VTUNE 1f
Cw4 GN1 VTUNE 1f
Cw5 LP__label1 VSS 1.5f
Cw6 LN VSS 1.5f
Cw7 GP1 GN1 0.5f
.ends quelt_finecap
