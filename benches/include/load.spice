* Buffer-input model, one per tank node: the next stage's input as the IP sees it
* cmim 10 x 10 um = 150 fF; rppd (b=0) R = 70e-6/w + 260*l/(w+6n): 20 kohm w 0.5 l 38.65 um, 1 kohm w 1 l 3.598 um
.subckt buf_load IN VBUF VBIAS VSS
XCC  IN g  cap_cmim w=10e-6 l=10e-6 m=1
XRB  VBIAS g VSS rppd w=0.5e-6 l=38.65e-6 m=1 b=0
XMB  d g VSS VSS sg13_lv_nmos w=10u l=0.13u ng=1 m=1
XRD  VBUF d VSS rppd w=1e-6 l=3.598e-6 m=1 b=0
.ends buf_load

* The next stage's own rails, 1.2 V drain and 0.55 V gate bias, at every corner: no part of the IP's figures
VBUFS vbuf  0 1.2
VBUFB vbias 0 0.55
XLDP LP vbuf vbias 0 buf_load
XLDN LN vbuf vbias 0 buf_load
