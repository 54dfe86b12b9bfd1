* Start-up kick: the specification's 1 mV imbalance as a 2.1 fC differential charge (C_diff x 1 mV),
* 21 uA for 100 ps from LN into LP, 20 ns after EN rises (once the tail has settled). Parameter ten: EN rise time.
IKICK LN LP PULSE(0 21u {ten+20n} 10p 10p 90p 1)
