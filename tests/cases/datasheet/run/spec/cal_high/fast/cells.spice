* The cells of bench cal_high
* core, extracted by the project
* core
.subckt core LP LN
.ends core
