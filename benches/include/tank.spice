* Off-core tank inductor (the kit has none): 2 nH differential, Q 10 at 2.44 GHz
.subckt tank_l VDD LP LN
* VCT: ammeter in the centre-tap lead; its DC current is the tail current
VCT VDD ct 0
* two uncoupled 1 nH halves with 1.533 ohm each: omega0 L / R = 15.33 / 1.533 = Q 10
LHP ct lp_i 1n
RHP lp_i LP 1.533
LHN ct ln_i 1n
RHN ln_i LN 1.533
.ends tank_l
