# A drawn core

*The drawn core, 100.50 x 20.00 um (2 100 um²), from a GDS.*
