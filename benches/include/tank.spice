* Off-core tank inductor: 2 nH differential, Q = 10 at 2.44 GHz, centre tap at VDD.
* Two uncoupled 1 nH halves, each with 1.533 ohm in series: omega0*L = 15.33 ohm per half, Q = 15.33/1.533 = 10.
* The IP has no inductor of its own (the kit has no inductor model); this model stands outside the drawn core.
* VCT: 0 V ammeter in the centre-tap lead; its current is the tank's DC current, i.e. the tail current.
.subckt tank_l VDD LP LN
VCT VDD ct 0
LHP ct lp_i 1n
RHP lp_i LP 1.533
LHN ct ln_i 1n
RHN ln_i LN 1.533
.ends tank_l
