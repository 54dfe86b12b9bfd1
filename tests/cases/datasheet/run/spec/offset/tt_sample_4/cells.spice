* The cells of bench offset
* detector
