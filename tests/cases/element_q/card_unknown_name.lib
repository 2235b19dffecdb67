* Stand-in RF card with the gate-resistance parameters
.model sg13g2_lv_nmos_psp_rf pspnqs103va type = +1
+ swgeo = 1.0 lvaro = 0.0 lvarl = 0.0 lvarw = 0.0
+ wvaro = 0.0 wvarl = 0.0 wvarw = 0.0 rint = 1e-11
+ rvpoly = 0.0 dlsil = 0.0
+ rshg = 'rfmode * sheet' rgo = 'rfmode * 10.0'
