* Ideal switched unit for the sizing tests
* Two 80 fF capacitors with 1 ohm each, a 10 fF switch capacitance, and a switch of
* 1000 S per volt on EN, which is linear at the operating point of the .ac sweep:
* 40 fF on and 8 fF off between LP and LN, so m is 5.
.subckt quelt_capunit LP LN EN VB VDD VSS
rp LP xp 1
cp xp SP 80f
rn LN xn 1
cn xn SN 80f
cx SP SN 10f
bswitch SP SN i=v(SP,SN)*v(EN,VSS)*1000
rholdp SP VSS 1g
rholdn SN VSS 1g
.ends quelt_capunit
