v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vddlc: the comparator's own rail VDDLC = 0.92 VDD, so its clock edges stay off VDDL} -600 -400 0 0 0.25 0.25 {}
C {iopin.sym} -560 -228 0 0 {name=p1 lab=VDD}
C {opin.sym} -560 -208 0 0 {name=p2 lab=VDDLC}
C {iopin.sym} -560 -188 0 0 {name=p3 lab=VSS}
C {sg13g2_pr/rppd.sym} -400 -68 0 0 {name=RT w=1e-6 l=9.02e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -400 -98 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -400 -38 0 0 {name=l2 lab=VDDLC}
T {RT 2.4 kohm (w 1 um): 70 + 260*9.02/1.006 ohm; a passive divider, nothing to start up: 40 uA standing.} -340 -128 0 0 0.2 0.2 {}
T {R_th = 0.92*RT = 2.2 kohm: the load's 5.5 uA average (0.55 pC a clock period, no DC) drops 12 mV.} -340 -112 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 -68 0 0 {name=RB w=1e-6 l=106.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -98 0 0 {name=l3 lab=VDDLC}
C {lab_pin.sym} 300 -38 0 0 {name=l4 lab=VSS}
T {RB 27.6 kohm = RT*0.92/0.08: VDDLC/VDD = 0.92 unloaded; same w as RT so the ratio holds over rppd corners.} 360 -128 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 -68 0 0 {name=CL model=cap_cmim w=30e-6 l=30e-6 m=8 spiceprefix=X}
C {lab_pin.sym} 1000 -98 0 0 {name=l5 lab=VDDLC}
C {lab_pin.sym} 1000 -38 0 0 {name=l6 lab=VSS}
T {CL 10.8 pF (8 units of 30 x 30 um): a clock edge's 0.35 pC dips VDDLC 32 mV, recovered with R_th*CL = 24 ns within the 50 ns half period.} 1060 -128 0 0 0.2 0.2 {}
