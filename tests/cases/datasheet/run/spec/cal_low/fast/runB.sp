Timbrel run B: calibration, low range
.param range=0 en0=0 ten=20n vlogic=0.984
