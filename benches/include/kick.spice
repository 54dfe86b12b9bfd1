* Start-up kick: the 1 mV imbalance, 2.1 fC (C_diff x 1 mV), 20 ns after EN rises at ten
IKICK LN LP PULSE(0 21u {ten+20n} 10p 10p 90p 1)
