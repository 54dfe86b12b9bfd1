* timbrel: the analog top of the Timbrel 2.44 GHz Class-C LC oscillator core (IHP SG13G2).
* Benches add the tank inductor, the buffer-input loads, the sources and the search logic.
*
* Ports (levels):
*   VDD VSS           analog supply 1.08..1.32 V; the inductor's centre tap is at VDD
*   VDDD              logic supply (= VDD); VDDDL its local rail (~0.82 VDDD, block vdddl) for the search logic's cells
*   VREF              1.2 V reference, loaded by the detector's one rppd string (<= 12 uA) and MOS gates only
*   LP LN             tank nodes (VDD +- A/2): inductor, buffer inputs
*   EN RANGE CAP0..2 CLK   logic pins (0..VDDD), each through a dbuf
*   CODE0..4          the search logic's code (CODE4 = MSB), each through a dbuf
*   CMP               comparator decision (0..VDDLC), 1 = amplitude above the threshold, to the logic
*   ENL RANGEL CAPL0..2 CLKL   the buffered pins (0..VDDL; CLKL 0..VDDLC) that feed the search logic, so no lv gate
*                     sees VDDD
*
* Every digital signal that enters an analog block comes through a dbuf on VDDL (hv inverter pair).
.subckt timbrel VDD VSS VDDD VDDDL VREF LP LN EN RANGE CAP0 CAP1 CAP2 CLK
+ CODE0 CODE1 CODE2 CODE3 CODE4 CMP ENL RANGEL CAPL0 CAPL1 CAPL2 CLKL

* ---- local rails: lv circuits switch on ~0.92 VDD, so feedthrough stays under the 1.32 V rating; the logic's
* kit cells on ~0.82 VDDD, as their flops' stack nodes swing 0.17 V beyond the rails (xschem/vdddl.sch)
XVDDL  VDD  VDDL  VSS vddl
XVDDDL VDDD VDDDL VSS vdddl
* the comparator and its clock buffer on a rail of their own, so that the clock's edges stay off VDDL (xschem/vddlc.sch)
XVDDLC VDD  VDDLC VSS vddlc

* ---- input buffers (hv inverter pairs on VDDL) ---------------------------------------------
XBEN  EN    ENL   ENB   VDDL VSS dbuf
XBRG  RANGE RANGEL RNGB VDDL VSS dbuf
XBC0  CAP0  CAPL0 B0B   VDDL VSS dbuf
XBC1  CAP1  CAPL1 B1B   VDDL VSS dbuf
XBC2  CAP2  CAPL2 B2B   VDDL VSS dbuf
XBCK  CLK   CLKL  CLKB  VDDLC VSS dbuf
XBD0  CODE0 D0 D0B VDDL VSS dbuf
XBD1  CODE1 D1 D1B VDDL VSS dbuf
XBD2  CODE2 D2 D2B VDDL VSS dbuf
XBD3  CODE3 D3 D3B VDDL VSS dbuf
XBD4  CODE4 D4 D4B VDDL VSS dbuf

* ---- core: pair, tail capacitor, gate bias, tail DAC (the drawn part) ------------------------
XCORE LP LN IREF ENL ENB D0 D1 D2 D3 D4 D0B D1B D2B D3B D4B RANGEL RNGB VDD VDDL VSS core

* ---- tail reference: V-to-I on a VREF tap; OTA output and pass gate joined here ---------------
XTREF TH TL RANGEL RNGB OTAO OTAO IREF VDDL VSS tailref

* ---- frequency bank, amplitude detector, comparator --------------------------------------------
XCAP  LP LN CAPL0 CAPL1 CAPL2 B0B B1B B2B VDD VSS capbank
XDET  LP LN VREF RANGEL RNGB PK REF TH TL VDD VDDL VSS detector
XCMP  CLKL PK REF CMP VDDLC VSS comparator

* ---- estimated wiring of the tank nets (extraction replaces it): 0.2 pF per node -----------------
* LP/LN run from the pair to the cap bank, the detector and the pins: about 400 um of wide Metal5
* each at ~0.5 fF/um. cmim 1.5 fF/um2: 11.5 x 11.5 um = 0.2 pF.
XCWP LP VSS cap_cmim w=11.5e-6 l=11.5e-6 m=1
XCWN LN VSS cap_cmim w=11.5e-6 l=11.5e-6 m=1
.ends timbrel
