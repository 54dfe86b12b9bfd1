Timbrel run B: calibration, high range
.param range=1 en0=0 ten=20n vlogic=0.984
