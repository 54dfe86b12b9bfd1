* Buffer-input model, one per tank node: the next stage's input as the IP sees it.
* 150 fF cmim into the gate of an sg13_lv_nmos (W 10 um, L 0.13 um), drain through 1 kohm rppd to VBUF,
* source to VSS, gate biased at 0.55 V through 20 kohm rppd. VBUF is the next stage's own regulated 1.2 V rail:
* a bench source of its own at every corner, so this load is no part of the IP's power or stress figures.
* cmim 1.5 fF/um2: 10 x 10 um = 150 fF. rppd (b=0): R = 70e-6/w + 260*l/(w+6n):
*   1 kohm: w 1 um, l 3.598 um; 20 kohm: w 0.5 um, l 38.65 um.
.subckt buf_load IN VBUF VBIAS VSS
XCC  IN g  cap_cmim w=10e-6 l=10e-6 m=1
XRB  VBIAS g VSS rppd w=0.5e-6 l=38.65e-6 m=1 b=0
XMB  d g VSS VSS sg13_lv_nmos w=10u l=0.13u ng=1 m=1
XRD  VBUF d VSS rppd w=1e-6 l=3.598e-6 m=1 b=0
.ends buf_load

* The load's own supplies: 1.2 V drain rail and 0.55 V gate bias, at every corner.
VBUFS vbuf  0 1.2
VBUFB vbias 0 0.55
XLDP LP vbuf vbias 0 buf_load
XLDN LN vbuf vbias 0 buf_load
