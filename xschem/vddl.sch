v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vddl: lv rail VDDL = 0.92 VDD for every lv device that switches or holds a logic level} -600 -400 0 0 0.25 0.25 {}
C {iopin.sym} -560 -228 0 0 {name=p1 lab=VDD}
C {opin.sym} -560 -208 0 0 {name=p2 lab=VDDL}
C {iopin.sym} -560 -188 0 0 {name=p3 lab=VSS}
C {sg13g2_pr/rppd.sym} -400 -68 0 0 {name=RT w=4e-6 l=4.66e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -400 -98 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -400 -38 0 0 {name=l2 lab=VDDL}
T {RT 320 ohm (w 4 um: 75 uA/um): 17.5 + 260*4.66/4.006 = 320 ohm; a passive divider, nothing to start up.} -340 -128 0 0 0.2 0.2 {}
T {R_th = 0.92*RT = 294 ohm: the ~60 uA load (tailref, comparator, dbufs, tail switches) drops 17.7 mV at tt, <= 20 mV at rppd wcs; 300 uA standing.} -340 -112 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 -68 0 0 {name=RB w=4e-6 l=56.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -98 0 0 {name=l3 lab=VDDL}
C {lab_pin.sym} 300 -38 0 0 {name=l4 lab=VSS}
T {RB 3.68 kohm = RT*0.92/0.08: VDDL/VDD = 0.92 unloaded.} 360 -128 0 0 0.2 0.2 {}
T {Same w as RT so the ratio holds over rppd corners.} 360 -112 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 -68 0 0 {name=CL model=cap_cmim w=82e-6 l=82e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -98 0 0 {name=l5 lab=VDDL}
C {lab_pin.sym} 1000 -38 0 0 {name=l6 lab=VSS}
T {CL 10.1 pF (82 x 82 um, 1.5 fF/um2): holds VDDL through switching bursts} 1060 -128 0 0 0.2 0.2 {}
T {(comparator ~60 fC a decision: 6 mV dip); R_th*CL = 3 ns recovery.} 1060 -112 0 0 0.2 0.2 {}
