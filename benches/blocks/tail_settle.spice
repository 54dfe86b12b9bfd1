* tail_settle: tail DAC settling with its gate-line driver, both ranges (block tail)

* ---- include ------------------------------------------------------------------
.include ../../build/netlist/tail.spice
.include ../../build/netlist/tailref.spice
.include ../../build/netlist/dbuf.spice

* ---- options ------------------------------------------------------------------
.option method=gear reltol=1e-4

* ---- parameters ---------------------------------------------------------------
* vdd, vref from the corner (signoff); vtail: tail node (0.2 V: the slow corner's level, the hard case for the units)
.param vddl={0.92*vdd}
.param vtail=0.2

* ---- sources ------------------------------------------------------------------
* VDDL stands in for the vddl block: 0.92 VDD through 100 ohm, with the block's 10 pF
VSL vddl_s 0 {vddl}
RSL vddl_s VDDL 100
CSL VDDL 0 10p
* VREF through its 1 kohm source; rppd string 75k / 12.5k / 12.5k: TH = 0.297 V, TL = TH/2 (the detector's string)
VSREF vref_s 0 {vref}
RSREF vref_s VREF 1k
XRA VREF TH 0 rppd w=0.5e-6 l=145.76e-6 m=1 b=0
XRB TH TL 0 rppd w=0.5e-6 l=24.06e-6 m=1 b=0
XRC TL 0 0 rppd w=0.5e-6 l=24.06e-6 m=1 b=0
* RANGE pins: high for the high-range instances, low for the low-range ones, each through 500 ohm and a dbuf
VRGH rgh_s 0 {vdd}
RRGH rgh_s RGH 500
RRGL 0 RGL 500
* EN pin: rises at 20 ns, 200 ps edge, 500 ohm
VEN en_s 0 PWL(0 0 20n 0 20.2n {vdd})
REN en_s ENP 500
* code pins (CODE4 = MSB), 0..VDD, 200 ps edges, 500 ohm, one slot of 150 ns per code: 16, 24, 16, 8, 12, 13, 12, 31, 0
* (EN rises with 16). 12 -> 31 is no SAR step, as the search never adds more than the next bit: it sets up 31 -> 0,
* and is judged apart (settle_up31_pct).
VD0 d0_s 0 PWL(0 {0*vdd} 770.0n {0*vdd} 770.2n {1*vdd} 920.0n {1*vdd} 920.2n {0*vdd} 1070.0n {0*vdd} 1070.2n {1*vdd} 1220.0n {1*vdd} 1220.2n {0*vdd})
RD0 d0_s P0 500
VD1 d1_s 0 PWL(0 {0*vdd} 1070.0n {0*vdd} 1070.2n {1*vdd} 1220.0n {1*vdd} 1220.2n {0*vdd})
RD1 d1_s P1 500
VD2 d2_s 0 PWL(0 {0*vdd} 620.0n {0*vdd} 620.2n {1*vdd} 1220.0n {1*vdd} 1220.2n {0*vdd})
RD2 d2_s P2 500
VD3 d3_s 0 PWL(0 {0*vdd} 170.0n {0*vdd} 170.2n {1*vdd} 320.0n {1*vdd} 320.2n {0*vdd} 470.0n {0*vdd} 470.2n {1*vdd} 1220.0n {1*vdd} 1220.2n {0*vdd})
RD3 d3_s P3 500
VD4 d4_s 0 PWL(0 {1*vdd} 470.0n {1*vdd} 470.2n {0*vdd} 1070.0n {0*vdd} 1070.2n {1*vdd} 1220.0n {1*vdd} 1220.2n {0*vdd})
RD4 d4_s P4 500
* tail nodes held at vtail through 0 V ammeters
VTL tail_s 0 {vtail}
VAMH TAILH tail_s 0
VAML TAILL tail_s 0

* ---- DUT ----------------------------------------------------------------------
* each range with a reference of its own, so that its driver meets the reference's real output impedance
* high range: dbufs, reference (OTAO joined to the pass gate), DAC
XBRH RGH RHH RLH VDDL 0 dbuf
XBEH ENP ENH ENBH VDDL 0 dbuf
XBD0H P0 D0H D0BH VDDL 0 dbuf
XBD1H P1 D1H D1BH VDDL 0 dbuf
XBD2H P2 D2H D2BH VDDL 0 dbuf
XBD3H P3 D3H D3BH VDDL 0 dbuf
XBD4H P4 D4H D4BH VDDL 0 dbuf
XRFH TH TL RHH RLH OTAOH OTAOH IREFH VDDL 0 tailref
XDACH TAILH IREFH ENH ENBH D0H D1H D2H D3H D4H D0BH D1BH D2BH D3BH D4BH VDDL 0 tail
* low range: dbufs, reference (OTAO joined to the pass gate), DAC
XBRL RGL RHL RLL VDDL 0 dbuf
XBEL ENP ENL ENBL VDDL 0 dbuf
XBD0L P0 D0L D0BL VDDL 0 dbuf
XBD1L P1 D1L D1BL VDDL 0 dbuf
XBD2L P2 D2L D2BL VDDL 0 dbuf
XBD3L P3 D3L D3BL VDDL 0 dbuf
XBD4L P4 D4L D4BL VDDL 0 dbuf
XRFL TH TL RHL RLL OTAOL OTAOL IREFL VDDL 0 tailref
XDACL TAILL IREFL ENL ENBL D0L D1L D2L D3L D4L D0BL D1BL D2BL D3BL D4BL VDDL 0 tail

* ---- measures (control section: one per slot and range, each checked) --------

* ---- saves --------------------------------------------------------------------
* only the ammeters and the nodes of the stress pairs
.save i(vamh) i(vaml) v(d0H) v(d0L) v(d0bH) v(d0bL) v(d1H) v(d1L) v(d1bH) v(d1bL) v(d2H) v(d2L) v(d2bH) v(d2bL) v(d3H) v(d3L) v(d3bH) v(d3bL) v(d4H) v(d4L) v(d4bH) v(d4bL) v(enH) v(enL) v(enbH) v(enbL) v(vddl) v(xdach.gb0) v(xdach.gb1) v(xdach.gb2) v(xdach.gb3) v(xdach.gb4) v(xdach.ge) v(xdach.k) v(xdach.kb) v(xdach.vb2) v(xdacl.gb0) v(xdacl.gb1) v(xdacl.gb2) v(xdacl.gb3) v(xdacl.gb4) v(xdacl.ge) v(xdacl.k) v(xdacl.kb) v(xdacl.vb2)

* ---- control ------------------------------------------------------------------
.control
set num_threads=1
tran 20p 1370n 0 100p
let ih = -i(vamh)
let il = -i(vaml)
* per slot: error 20 ns after the slot's start against the mean of its last 20 ns, on a 20 ps uniform grid
linearize ih il
let npts = length(ih)
if npts < 68500
  echo "tail_settle: the transient ended early ($&npts points)"
  quit 1
end
let en_max = 0
let step_max = 0
let up31 = 0
let worst = -1
let worstr = 0
let i20 = ih[2000]
let ifin = mean(ih[7500,8499])
let e = abs(i20/ifin - 1)*100
echo "* slot 0 (EN rise at code 16), high range: I(+20 ns) $&i20 A, I_final $&ifin A, error $&e %"
if e > en_max
  let en_max = e
end
let itail16_high_ma = ifin*1e3
let i20 = il[2000]
let ifin = mean(il[7500,8499])
let e = abs(i20/ifin - 1)*100
echo "* slot 0 (EN rise at code 16), low range: I(+20 ns) $&i20 A, I_final $&ifin A, error $&e %"
if e > en_max
  let en_max = e
end
let itail16_low_ma = ifin*1e3
let i20 = ih[9500]
let ifin = mean(ih[15000,15999])
let e = abs(i20/ifin - 1)*100
echo "* slot 1 (16 -> 24), high range: I(+20 ns) $&i20 A, I_final $&ifin A, error $&e %"
if e > step_max
  let step_max = e
  let worst = 1
  let worstr = 1
end
let i20 = il[9500]
let ifin = mean(il[15000,15999])
let e = abs(i20/ifin - 1)*100
echo "* slot 1 (16 -> 24), low range: I(+20 ns) $&i20 A, I_final $&ifin A, error $&e %"
if e > step_max
  let step_max = e
  let worst = 1
  let worstr = 0
end
let i20 = ih[17000]
let ifin = mean(ih[22500,23499])
let e = abs(i20/ifin - 1)*100
echo "* slot 2 (24 -> 16), high range: I(+20 ns) $&i20 A, I_final $&ifin A, error $&e %"
if e > step_max
  let step_max = e
  let worst = 2
  let worstr = 1
end
let i20 = il[17000]
let ifin = mean(il[22500,23499])
let e = abs(i20/ifin - 1)*100
echo "* slot 2 (24 -> 16), low range: I(+20 ns) $&i20 A, I_final $&ifin A, error $&e %"
if e > step_max
  let step_max = e
  let worst = 2
  let worstr = 0
end
let i20 = ih[24500]
let ifin = mean(ih[30000,30999])
let e = abs(i20/ifin - 1)*100
echo "* slot 3 (16 -> 8), high range: I(+20 ns) $&i20 A, I_final $&ifin A, error $&e %"
if e > step_max
  let step_max = e
  let worst = 3
  let worstr = 1
end
let i20 = il[24500]
let ifin = mean(il[30000,30999])
let e = abs(i20/ifin - 1)*100
echo "* slot 3 (16 -> 8), low range: I(+20 ns) $&i20 A, I_final $&ifin A, error $&e %"
if e > step_max
  let step_max = e
  let worst = 3
  let worstr = 0
end
let i20 = ih[32000]
let ifin = mean(ih[37500,38499])
let e = abs(i20/ifin - 1)*100
echo "* slot 4 (8 -> 12), high range: I(+20 ns) $&i20 A, I_final $&ifin A, error $&e %"
if e > step_max
  let step_max = e
  let worst = 4
  let worstr = 1
end
let i20 = il[32000]
let ifin = mean(il[37500,38499])
let e = abs(i20/ifin - 1)*100
echo "* slot 4 (8 -> 12), low range: I(+20 ns) $&i20 A, I_final $&ifin A, error $&e %"
if e > step_max
  let step_max = e
  let worst = 4
  let worstr = 0
end
let i20 = ih[39500]
let ifin = mean(ih[45000,45999])
let e = abs(i20/ifin - 1)*100
echo "* slot 5 (12 -> 13), high range: I(+20 ns) $&i20 A, I_final $&ifin A, error $&e %"
if e > step_max
  let step_max = e
  let worst = 5
  let worstr = 1
end
let i20 = il[39500]
let ifin = mean(il[45000,45999])
let e = abs(i20/ifin - 1)*100
echo "* slot 5 (12 -> 13), low range: I(+20 ns) $&i20 A, I_final $&ifin A, error $&e %"
if e > step_max
  let step_max = e
  let worst = 5
  let worstr = 0
end
let i20 = ih[47000]
let ifin = mean(ih[52500,53499])
let e = abs(i20/ifin - 1)*100
echo "* slot 6 (13 -> 12), high range: I(+20 ns) $&i20 A, I_final $&ifin A, error $&e %"
if e > step_max
  let step_max = e
  let worst = 6
  let worstr = 1
end
let i20 = il[47000]
let ifin = mean(il[52500,53499])
let e = abs(i20/ifin - 1)*100
echo "* slot 6 (13 -> 12), low range: I(+20 ns) $&i20 A, I_final $&ifin A, error $&e %"
if e > step_max
  let step_max = e
  let worst = 6
  let worstr = 0
end
let i20 = ih[54500]
let ifin = mean(ih[60000,60999])
let e = abs(i20/ifin - 1)*100
echo "* slot 7 (12 -> 31), high range: I(+20 ns) $&i20 A, I_final $&ifin A, error $&e %"
if e > up31
  let up31 = e
end
let i20 = il[54500]
let ifin = mean(il[60000,60999])
let e = abs(i20/ifin - 1)*100
echo "* slot 7 (12 -> 31), low range: I(+20 ns) $&i20 A, I_final $&ifin A, error $&e %"
if e > up31
  let up31 = e
end
let i20 = ih[62000]
let ifin = mean(ih[67500,68499])
let e = abs(i20/ifin - 1)*100
echo "* slot 8 (31 -> 0), high range: I(+20 ns) $&i20 A, I_final $&ifin A, error $&e %"
if e > step_max
  let step_max = e
  let worst = 8
  let worstr = 1
end
let i20 = il[62000]
let ifin = mean(il[67500,68499])
let e = abs(i20/ifin - 1)*100
echo "* slot 8 (31 -> 0), low range: I(+20 ns) $&i20 A, I_final $&ifin A, error $&e %"
if e > step_max
  let step_max = e
  let worst = 8
  let worstr = 0
end
let settle_en_pct = en_max
let settle_step_max_pct = step_max
let settle_up31_pct = up31
echo "settle_en_pct = $&settle_en_pct"
echo "settle_step_max_pct = $&settle_step_max_pct"
echo "# settle_step_max_pct set by slot $&worst (1: 16->24, 2: 24->16, 3: 16->8, 4: 8->12, 5: 12->13, 6: 13->12, 8: 31->0), range $&worstr (1 high, 0 low)"
echo "settle_up31_pct = $&settle_up31_pct"
echo "itail16_high_ma = $&itail16_high_ma"
echo "itail16_low_ma = $&itail16_low_ma"
setplot tran1
* lv stress: the largest |v(a) - v(b)| over the run for each terminal pair of the DACs' lv devices
let vmax = 0
let vmaxi = -1
let st = vecmax(abs(v(vddl)))
if st > vmax
  let vmax = st
  let vmaxi = 0
end
let st = vecmax(abs(v(d0H)))
if st > vmax
  let vmax = st
  let vmaxi = 1
end
let st = vecmax(abs(v(vddl)-v(d0bH)))
if st > vmax
  let vmax = st
  let vmaxi = 2
end
let st = vecmax(abs(v(d0H)-v(xdach.gb0)))
if st > vmax
  let vmax = st
  let vmaxi = 3
end
let st = vecmax(abs(v(xdach.ge)-v(d0bH)))
if st > vmax
  let vmax = st
  let vmaxi = 4
end
let st = vecmax(abs(v(vddl)-v(xdach.gb0)))
if st > vmax
  let vmax = st
  let vmaxi = 5
end
let st = vecmax(abs(v(d1H)))
if st > vmax
  let vmax = st
  let vmaxi = 6
end
let st = vecmax(abs(v(vddl)-v(d1bH)))
if st > vmax
  let vmax = st
  let vmaxi = 7
end
let st = vecmax(abs(v(d1H)-v(xdach.gb1)))
if st > vmax
  let vmax = st
  let vmaxi = 8
end
let st = vecmax(abs(v(xdach.ge)-v(d1bH)))
if st > vmax
  let vmax = st
  let vmaxi = 9
end
let st = vecmax(abs(v(vddl)-v(xdach.gb1)))
if st > vmax
  let vmax = st
  let vmaxi = 10
end
let st = vecmax(abs(v(d2H)))
if st > vmax
  let vmax = st
  let vmaxi = 11
end
let st = vecmax(abs(v(vddl)-v(d2bH)))
if st > vmax
  let vmax = st
  let vmaxi = 12
end
let st = vecmax(abs(v(d2H)-v(xdach.gb2)))
if st > vmax
  let vmax = st
  let vmaxi = 13
end
let st = vecmax(abs(v(xdach.ge)-v(d2bH)))
if st > vmax
  let vmax = st
  let vmaxi = 14
end
let st = vecmax(abs(v(vddl)-v(xdach.gb2)))
if st > vmax
  let vmax = st
  let vmaxi = 15
end
let st = vecmax(abs(v(d3H)))
if st > vmax
  let vmax = st
  let vmaxi = 16
end
let st = vecmax(abs(v(vddl)-v(d3bH)))
if st > vmax
  let vmax = st
  let vmaxi = 17
end
let st = vecmax(abs(v(d3H)-v(xdach.gb3)))
if st > vmax
  let vmax = st
  let vmaxi = 18
end
let st = vecmax(abs(v(xdach.ge)-v(d3bH)))
if st > vmax
  let vmax = st
  let vmaxi = 19
end
let st = vecmax(abs(v(vddl)-v(xdach.gb3)))
if st > vmax
  let vmax = st
  let vmaxi = 20
end
let st = vecmax(abs(v(d4H)))
if st > vmax
  let vmax = st
  let vmaxi = 21
end
let st = vecmax(abs(v(vddl)-v(d4bH)))
if st > vmax
  let vmax = st
  let vmaxi = 22
end
let st = vecmax(abs(v(d4H)-v(xdach.gb4)))
if st > vmax
  let vmax = st
  let vmaxi = 23
end
let st = vecmax(abs(v(xdach.ge)-v(d4bH)))
if st > vmax
  let vmax = st
  let vmaxi = 24
end
let st = vecmax(abs(v(vddl)-v(xdach.gb4)))
if st > vmax
  let vmax = st
  let vmaxi = 25
end
let st = vecmax(abs(v(vddl)-v(enH)))
if st > vmax
  let vmax = st
  let vmaxi = 26
end
let st = vecmax(abs(v(enbH)))
if st > vmax
  let vmax = st
  let vmaxi = 27
end
let st = vecmax(abs(v(vddl)-v(enbH)))
if st > vmax
  let vmax = st
  let vmaxi = 28
end
let st = vecmax(abs(v(xdach.kb)))
if st > vmax
  let vmax = st
  let vmaxi = 29
end
let st = vecmax(abs(v(vddl)-v(xdach.kb)))
if st > vmax
  let vmax = st
  let vmaxi = 30
end
let st = vecmax(abs(v(xdach.k)))
if st > vmax
  let vmax = st
  let vmaxi = 31
end
let st = vecmax(abs(v(vddl)-v(xdach.k)))
if st > vmax
  let vmax = st
  let vmaxi = 32
end
let st = vecmax(abs(v(vddl)-v(xdach.ge)))
if st > vmax
  let vmax = st
  let vmaxi = 33
end
let st = vecmax(abs(v(xdach.vb2)-v(xdach.ge)))
if st > vmax
  let vmax = st
  let vmaxi = 34
end
let st = vecmax(abs(v(vddl)))
if st > vmax
  let vmax = st
  let vmaxi = 35
end
let st = vecmax(abs(v(d0L)))
if st > vmax
  let vmax = st
  let vmaxi = 36
end
let st = vecmax(abs(v(vddl)-v(d0bL)))
if st > vmax
  let vmax = st
  let vmaxi = 37
end
let st = vecmax(abs(v(d0L)-v(xdacl.gb0)))
if st > vmax
  let vmax = st
  let vmaxi = 38
end
let st = vecmax(abs(v(xdacl.ge)-v(d0bL)))
if st > vmax
  let vmax = st
  let vmaxi = 39
end
let st = vecmax(abs(v(vddl)-v(xdacl.gb0)))
if st > vmax
  let vmax = st
  let vmaxi = 40
end
let st = vecmax(abs(v(d1L)))
if st > vmax
  let vmax = st
  let vmaxi = 41
end
let st = vecmax(abs(v(vddl)-v(d1bL)))
if st > vmax
  let vmax = st
  let vmaxi = 42
end
let st = vecmax(abs(v(d1L)-v(xdacl.gb1)))
if st > vmax
  let vmax = st
  let vmaxi = 43
end
let st = vecmax(abs(v(xdacl.ge)-v(d1bL)))
if st > vmax
  let vmax = st
  let vmaxi = 44
end
let st = vecmax(abs(v(vddl)-v(xdacl.gb1)))
if st > vmax
  let vmax = st
  let vmaxi = 45
end
let st = vecmax(abs(v(d2L)))
if st > vmax
  let vmax = st
  let vmaxi = 46
end
let st = vecmax(abs(v(vddl)-v(d2bL)))
if st > vmax
  let vmax = st
  let vmaxi = 47
end
let st = vecmax(abs(v(d2L)-v(xdacl.gb2)))
if st > vmax
  let vmax = st
  let vmaxi = 48
end
let st = vecmax(abs(v(xdacl.ge)-v(d2bL)))
if st > vmax
  let vmax = st
  let vmaxi = 49
end
let st = vecmax(abs(v(vddl)-v(xdacl.gb2)))
if st > vmax
  let vmax = st
  let vmaxi = 50
end
let st = vecmax(abs(v(d3L)))
if st > vmax
  let vmax = st
  let vmaxi = 51
end
let st = vecmax(abs(v(vddl)-v(d3bL)))
if st > vmax
  let vmax = st
  let vmaxi = 52
end
let st = vecmax(abs(v(d3L)-v(xdacl.gb3)))
if st > vmax
  let vmax = st
  let vmaxi = 53
end
let st = vecmax(abs(v(xdacl.ge)-v(d3bL)))
if st > vmax
  let vmax = st
  let vmaxi = 54
end
let st = vecmax(abs(v(vddl)-v(xdacl.gb3)))
if st > vmax
  let vmax = st
  let vmaxi = 55
end
let st = vecmax(abs(v(d4L)))
if st > vmax
  let vmax = st
  let vmaxi = 56
end
let st = vecmax(abs(v(vddl)-v(d4bL)))
if st > vmax
  let vmax = st
  let vmaxi = 57
end
let st = vecmax(abs(v(d4L)-v(xdacl.gb4)))
if st > vmax
  let vmax = st
  let vmaxi = 58
end
let st = vecmax(abs(v(xdacl.ge)-v(d4bL)))
if st > vmax
  let vmax = st
  let vmaxi = 59
end
let st = vecmax(abs(v(vddl)-v(xdacl.gb4)))
if st > vmax
  let vmax = st
  let vmaxi = 60
end
let st = vecmax(abs(v(vddl)-v(enL)))
if st > vmax
  let vmax = st
  let vmaxi = 61
end
let st = vecmax(abs(v(enbL)))
if st > vmax
  let vmax = st
  let vmaxi = 62
end
let st = vecmax(abs(v(vddl)-v(enbL)))
if st > vmax
  let vmax = st
  let vmaxi = 63
end
let st = vecmax(abs(v(xdacl.kb)))
if st > vmax
  let vmax = st
  let vmaxi = 64
end
let st = vecmax(abs(v(vddl)-v(xdacl.kb)))
if st > vmax
  let vmax = st
  let vmaxi = 65
end
let st = vecmax(abs(v(xdacl.k)))
if st > vmax
  let vmax = st
  let vmaxi = 66
end
let st = vecmax(abs(v(vddl)-v(xdacl.k)))
if st > vmax
  let vmax = st
  let vmaxi = 67
end
let st = vecmax(abs(v(vddl)-v(xdacl.ge)))
if st > vmax
  let vmax = st
  let vmaxi = 68
end
let st = vecmax(abs(v(xdacl.vb2)-v(xdacl.ge)))
if st > vmax
  let vmax = st
  let vmaxi = 69
end
let vmax_lv_v = vmax
echo "vmax_lv_v = $&vmax_lv_v"
* pair index -> device and terminals:
if vmaxi = 0
  echo "# vmax_lv_v set by xdach.xmp4 (any PMOS on VDDL), s-b to an NMOS bulk: VDDL-VSS"
end
if vmaxi = 1
  echo "# vmax_lv_v set by xdach.xmsn0, g-b (D0-VSS)"
end
if vmaxi = 2
  echo "# vmax_lv_v set by xdach.xmsp0, g-b (VDDL-D0B)"
end
if vmaxi = 3
  echo "# vmax_lv_v set by xdach.xmsn0, g-s (D0-GB0)"
end
if vmaxi = 4
  echo "# vmax_lv_v set by xdach.xmsp0, s-g (GE-D0B)"
end
if vmaxi = 5
  echo "# vmax_lv_v set by xdach.xmsp0, b-d (VDDL-GB0)"
end
if vmaxi = 6
  echo "# vmax_lv_v set by xdach.xmsn1, g-b (D1-VSS)"
end
if vmaxi = 7
  echo "# vmax_lv_v set by xdach.xmsp1, g-b (VDDL-D1B)"
end
if vmaxi = 8
  echo "# vmax_lv_v set by xdach.xmsn1, g-s (D1-GB1)"
end
if vmaxi = 9
  echo "# vmax_lv_v set by xdach.xmsp1, s-g (GE-D1B)"
end
if vmaxi = 10
  echo "# vmax_lv_v set by xdach.xmsp1, b-d (VDDL-GB1)"
end
if vmaxi = 11
  echo "# vmax_lv_v set by xdach.xmsn2, g-b (D2-VSS)"
end
if vmaxi = 12
  echo "# vmax_lv_v set by xdach.xmsp2, g-b (VDDL-D2B)"
end
if vmaxi = 13
  echo "# vmax_lv_v set by xdach.xmsn2, g-s (D2-GB2)"
end
if vmaxi = 14
  echo "# vmax_lv_v set by xdach.xmsp2, s-g (GE-D2B)"
end
if vmaxi = 15
  echo "# vmax_lv_v set by xdach.xmsp2, b-d (VDDL-GB2)"
end
if vmaxi = 16
  echo "# vmax_lv_v set by xdach.xmsn3, g-b (D3-VSS)"
end
if vmaxi = 17
  echo "# vmax_lv_v set by xdach.xmsp3, g-b (VDDL-D3B)"
end
if vmaxi = 18
  echo "# vmax_lv_v set by xdach.xmsn3, g-s (D3-GB3)"
end
if vmaxi = 19
  echo "# vmax_lv_v set by xdach.xmsp3, s-g (GE-D3B)"
end
if vmaxi = 20
  echo "# vmax_lv_v set by xdach.xmsp3, b-d (VDDL-GB3)"
end
if vmaxi = 21
  echo "# vmax_lv_v set by xdach.xmsn4, g-b (D4-VSS)"
end
if vmaxi = 22
  echo "# vmax_lv_v set by xdach.xmsp4, g-b (VDDL-D4B)"
end
if vmaxi = 23
  echo "# vmax_lv_v set by xdach.xmsn4, g-s (D4-GB4)"
end
if vmaxi = 24
  echo "# vmax_lv_v set by xdach.xmsp4, s-g (GE-D4B)"
end
if vmaxi = 25
  echo "# vmax_lv_v set by xdach.xmsp4, b-d (VDDL-GB4)"
end
if vmaxi = 26
  echo "# vmax_lv_v set by xdach.xmsb, g-b (VDDL-EN)"
end
if vmaxi = 27
  echo "# vmax_lv_v set by xdach.xmenpd, g-b (ENB-VSS)"
end
if vmaxi = 28
  echo "# vmax_lv_v set by xdach.xmsa, g-b (VDDL-ENB)"
end
if vmaxi = 29
  echo "# vmax_lv_v set by xdach.xmin2, d-b (KB-VSS)"
end
if vmaxi = 30
  echo "# vmax_lv_v set by xdach.xmb, g-b (VDDL-KB)"
end
if vmaxi = 31
  echo "# vmax_lv_v set by xdach.xmin, d-b (K-VSS)"
end
if vmaxi = 32
  echo "# vmax_lv_v set by xdach.xmip2, g-b (VDDL-K)"
end
if vmaxi = 33
  echo "# vmax_lv_v set by xdach.xm5 via msa, b-d (VDDL-GE)"
end
if vmaxi = 34
  echo "# vmax_lv_v set by xdach.xmb, s-d (VB2-GE)"
end
if vmaxi = 35
  echo "# vmax_lv_v set by xdacl.xmp4 (any PMOS on VDDL), s-b to an NMOS bulk: VDDL-VSS"
end
if vmaxi = 36
  echo "# vmax_lv_v set by xdacl.xmsn0, g-b (D0-VSS)"
end
if vmaxi = 37
  echo "# vmax_lv_v set by xdacl.xmsp0, g-b (VDDL-D0B)"
end
if vmaxi = 38
  echo "# vmax_lv_v set by xdacl.xmsn0, g-s (D0-GB0)"
end
if vmaxi = 39
  echo "# vmax_lv_v set by xdacl.xmsp0, s-g (GE-D0B)"
end
if vmaxi = 40
  echo "# vmax_lv_v set by xdacl.xmsp0, b-d (VDDL-GB0)"
end
if vmaxi = 41
  echo "# vmax_lv_v set by xdacl.xmsn1, g-b (D1-VSS)"
end
if vmaxi = 42
  echo "# vmax_lv_v set by xdacl.xmsp1, g-b (VDDL-D1B)"
end
if vmaxi = 43
  echo "# vmax_lv_v set by xdacl.xmsn1, g-s (D1-GB1)"
end
if vmaxi = 44
  echo "# vmax_lv_v set by xdacl.xmsp1, s-g (GE-D1B)"
end
if vmaxi = 45
  echo "# vmax_lv_v set by xdacl.xmsp1, b-d (VDDL-GB1)"
end
if vmaxi = 46
  echo "# vmax_lv_v set by xdacl.xmsn2, g-b (D2-VSS)"
end
if vmaxi = 47
  echo "# vmax_lv_v set by xdacl.xmsp2, g-b (VDDL-D2B)"
end
if vmaxi = 48
  echo "# vmax_lv_v set by xdacl.xmsn2, g-s (D2-GB2)"
end
if vmaxi = 49
  echo "# vmax_lv_v set by xdacl.xmsp2, s-g (GE-D2B)"
end
if vmaxi = 50
  echo "# vmax_lv_v set by xdacl.xmsp2, b-d (VDDL-GB2)"
end
if vmaxi = 51
  echo "# vmax_lv_v set by xdacl.xmsn3, g-b (D3-VSS)"
end
if vmaxi = 52
  echo "# vmax_lv_v set by xdacl.xmsp3, g-b (VDDL-D3B)"
end
if vmaxi = 53
  echo "# vmax_lv_v set by xdacl.xmsn3, g-s (D3-GB3)"
end
if vmaxi = 54
  echo "# vmax_lv_v set by xdacl.xmsp3, s-g (GE-D3B)"
end
if vmaxi = 55
  echo "# vmax_lv_v set by xdacl.xmsp3, b-d (VDDL-GB3)"
end
if vmaxi = 56
  echo "# vmax_lv_v set by xdacl.xmsn4, g-b (D4-VSS)"
end
if vmaxi = 57
  echo "# vmax_lv_v set by xdacl.xmsp4, g-b (VDDL-D4B)"
end
if vmaxi = 58
  echo "# vmax_lv_v set by xdacl.xmsn4, g-s (D4-GB4)"
end
if vmaxi = 59
  echo "# vmax_lv_v set by xdacl.xmsp4, s-g (GE-D4B)"
end
if vmaxi = 60
  echo "# vmax_lv_v set by xdacl.xmsp4, b-d (VDDL-GB4)"
end
if vmaxi = 61
  echo "# vmax_lv_v set by xdacl.xmsb, g-b (VDDL-EN)"
end
if vmaxi = 62
  echo "# vmax_lv_v set by xdacl.xmenpd, g-b (ENB-VSS)"
end
if vmaxi = 63
  echo "# vmax_lv_v set by xdacl.xmsa, g-b (VDDL-ENB)"
end
if vmaxi = 64
  echo "# vmax_lv_v set by xdacl.xmin2, d-b (KB-VSS)"
end
if vmaxi = 65
  echo "# vmax_lv_v set by xdacl.xmb, g-b (VDDL-KB)"
end
if vmaxi = 66
  echo "# vmax_lv_v set by xdacl.xmin, d-b (K-VSS)"
end
if vmaxi = 67
  echo "# vmax_lv_v set by xdacl.xmip2, g-b (VDDL-K)"
end
if vmaxi = 68
  echo "# vmax_lv_v set by xdacl.xm5 via msa, b-d (VDDL-GE)"
end
if vmaxi = 69
  echo "# vmax_lv_v set by xdacl.xmb, s-d (VB2-GE)"
end
.endc
.end
