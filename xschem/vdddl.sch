v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vdddl: the search logic's local rail VDDDL = 0.82 VDDD} -600 -400 0 0 0.25 0.25 {}
C {iopin.sym} -560 -228 0 0 {name=p1 lab=VDDD}
C {opin.sym} -560 -208 0 0 {name=p2 lab=VDDDL}
C {iopin.sym} -560 -188 0 0 {name=p3 lab=VSS}
C {sg13g2_pr/rppd.sym} -400 -68 0 0 {name=RT w=4e-6 l=22.84e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -400 -98 0 0 {name=l1 lab=VDDD}
C {lab_pin.sym} -400 -38 0 0 {name=l2 lab=VDDDL}
T {RT 1.50 kohm: 17.5 + 260*22.84/4.006 ohm (w 4 um as in vddl); a passive divider, nothing to start up: 144 uA standing at 1.2 V.} -340 -128 0 0 0.2 0.2 {}
T {R_th = 0.82*RT = 1.23 kohm: the logic's 10 uA average (~60 cells at 10 MHz) drops 12 mV.} -340 -112 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 -68 0 0 {name=RB w=4e-6 l=105.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -98 0 0 {name=l3 lab=VDDDL}
C {lab_pin.sym} 300 -38 0 0 {name=l4 lab=VSS}
T {RB 6.83 kohm = RT*0.82/0.18: VDDDL/VDDD = 0.82 unloaded, not 0.92: the kit reset flop's stack nodes swing 0.17 V past the rails,} 360 -128 0 0 0.2 0.2 {}
T {so a cell sees rail + 0.17 V: 1.244 V at 1.32 V (at 0.92, 1.385 V: over the 1.32 V rating).} 360 -112 0 0 0.2 0.2 {}
T {Same w as RT so the ratio holds over rppd corners.} 360 -96 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 -68 0 0 {name=CL model=cap_cmim w=82e-6 l=82e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -98 0 0 {name=l5 lab=VDDDL}
C {lab_pin.sym} 1000 -38 0 0 {name=l6 lab=VSS}
T {CL 10.1 pF (82 x 82 um): a 0.3 pC clock edge dips VDDDL 30 mV; R_th*CL = 12 ns recovery, within a 50 ns half period.} 1060 -128 0 0 0.2 0.2 {}
