* Stand-in instance lines with one gate-contact count
.subckt sg13_lv_nmos d g s b w=1u l=0.13u ng=1 rfmode=0
Nsg13_lv_nmos d g s b sg13g2_lv_nmos_psp
+ w=w l=l nf='ng' ngcon=2
Nsg13_lv_nmos d g s b sg13g2_lv_nmos_psp_rf
+ w=w l=l nf='ng' ngcon=2
.ends
.subckt sg13_lv_pmos d g s b w=1u l=0.13u ng=1 rfmode=0
Nsg13_lv_pmos d g s b sg13g2_lv_pmos_psp
+ w=w l=l nf='ng' ngcon=1
.ends
