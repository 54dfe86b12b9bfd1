v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vddlc: the comparator's own lv rail VDDLC ~ 0.92*VDD, apart from VDDL, for the comparator and its clock buffer.} -600 -400 0 0 0.25 0.25 {}
T {Ports: VDD (1.08-1.32 V, in), VDDLC (0.99-1.21 V, out), VSS (0 V).} -600 -378 0 0 0.25 0.25 {}
T {Why apart: on VDDL each clock edge (dbuf and comparator, ~0.35 pC) dipped the rail 14-19 mV, the tail's line driver} -600 -356 0 0 0.25 0.25 {}
T {moved the tail current 2 % with it and the envelope rippled 3.5 % at the clock's 20 MHz edges (cal_low, tt; 0.9 % on an ideal VDDL).} -600 -334 0 0 0.25 0.25 {}
T {Load: no DC (StrongARM and dbuf are static between edges); ~0.55 pC a clock period, 5.5 uA on average at 10 MHz.} -600 -312 0 0 0.25 0.25 {}
T {Passive divider: no bias loop, nothing to start up. Standing current VDD/(RT+RB) = 40 uA at 1.2 V.} -600 -290 0 0 0.25 0.25 {}
C {iopin.sym} -560 -228 0 0 {name=p1 lab=VDD}
C {opin.sym} -560 -208 0 0 {name=p2 lab=VDDLC}
C {iopin.sym} -560 -188 0 0 {name=p3 lab=VSS}
C {sg13g2_pr/rppd.sym} -400 -68 0 0 {name=RT w=1e-6 l=9.02e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -400 -98 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -400 -38 0 0 {name=l2 lab=VDDLC}
T {RT 2.4 kohm (w 1 um): 70 + 260*9.02/1.006 ohm. R_th = 0.92*RT = 2.2 kohm: the 5.5 uA average load drops 12 mV.} -340 -128 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 -68 0 0 {name=RB w=1e-6 l=106.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -98 0 0 {name=l3 lab=VDDLC}
C {lab_pin.sym} 300 -38 0 0 {name=l4 lab=VSS}
T {RB 27.6 kohm = RT*0.92/0.08: VDDLC/VDD = 0.92 unloaded; same w as RT so the ratio holds over rppd corners.} 360 -128 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 -68 0 0 {name=CL model=cap_cmim w=30e-6 l=30e-6 m=8 spiceprefix=X}
C {lab_pin.sym} 1000 -98 0 0 {name=l5 lab=VDDLC}
C {lab_pin.sym} 1000 -38 0 0 {name=l6 lab=VSS}
T {CL 10.8 pF (8 units of 30 x 30 um): a clock edge's 0.35 pC dips VDDLC 32 mV, recovered with R_th*CL = 24 ns within the 50 ns half period.} 1060 -128 0 0 0.2 0.2 {}
