* The cells of bench cal_low
* core, extracted by the project
* core
.subckt core LP LN
.ends core
