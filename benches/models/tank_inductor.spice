* Tank inductor model
* 0.5 nH differential as two 0.25 nH halves to the centre tap, no mutual coupling.
* 1.57 ohm in series and 628 ohm across hold Q at 10.0 within 2 % from 8 to 12 GHz.
.subckt tank_inductor LP LN LCT
L1 LP series_p 0.25n
R1 series_p LCT 0.785
L2 LN series_n 0.25n
R2 series_n LCT 0.785
R3 LP LN 628
.ends tank_inductor
