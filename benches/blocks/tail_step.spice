* tail_step: the tail current's settling after EN and after each step of the search, on the drawn core (block core)

* The core as signoff gives it (the netlist extracted from its layout, capacitance only), with the tail reference,
* the input buffers and the VDDL rail as schematics. LP and LN are driven as in oscillation: a 2.44 GHz differential
* sine about VDD at the range's target amplitude (0.8 V high, 0.5 V low, differential peak), each node through the
* inductor half's 1.533 ohm, so that the pair conducts in pulses and the tail node sits where it does in the
* calibrated oscillator, not where a DC drain level would put it. The DAC's gate line, bit gates and interlocks are
* the extracted ones. One instance a range, each with its own rail, reference and buffers; the code pins step through
* two of the search's own paths from 16, so that each bit leaves and each bit arrives once.

* ---- include ------------------------------------------------------------------
.include ../../build/netlist/tailref.spice
.include ../../build/netlist/dbuf.spice
.include ../../build/netlist/vddl.spice

* ---- options ------------------------------------------------------------------
.option method=gear reltol=1e-4

* ---- parameters ---------------------------------------------------------------
* vdd, vddd, vref from the corner (signoff); the logic's rail; f0 and the ranges' target amplitudes (differential peak)
.param vlogic={0.82*vddd}
.param f0=2.44e9
.param ahigh=0.8
.param alow=0.5

* ---- sources ------------------------------------------------------------------
* VDD through 0.5 ohm; VREF through its 1 kohm source into the rppd string 75k / 12.5k / 12.5k: TH = 0.297 V,
* TL = TH/2 (the detector's string)
VSUP vdd_s 0 {vdd}
RSUP vdd_s VDD 0.5
VSREF vref_s 0 {vref}
RSREF vref_s VREF 1k
XRA VREF TH 0 rppd w=0.5e-6 l=145.76e-6 m=1 b=0
XRB TH TL 0 rppd w=0.5e-6 l=24.06e-6 m=1 b=0
XRC TL 0 0 rppd w=0.5e-6 l=24.06e-6 m=1 b=0
* RANGE pins: high for the high-range instance, low for the low-range one, each through 500 ohm and a dbuf
VRGH rgh_s 0 {vdd}
RRGH rgh_s RGH 500
RRGL 0 RGL 500
* EN pin: rises at 20 ns, 200 ps edge, 500 ohm
VEN en_s 0 PWL(0 0 20n 0 20.2n {vdd})
REN en_s ENP 500
* code pins (CODE4 = MSB) as the search logic drives them (benches/include/logic.spice): 0..VDDDL (0.82 VDDD, the
* logic's rail), 150 ps edges, through an X1 cell's 1.5 kohm; at slow that level (0.886 V) leaves the dbuf's hv input
* little overdrive, so the bits move several ns after the pin, as in the whole circuit. One slot of 120 ns per code (slot k starts at 20 + 120 k ns):
* 16 (EN rises with it), 8, 12, 10, 11 | 16, 24, 20, 22, 21. Each step but 11 -> 16 is a step of the search: the bit
* under trial cleared (16 -> 8, 12 -> 10, 24 -> 20, 22 -> 21) or kept (8 -> 12, 10 -> 11, 16 -> 24, 20 -> 22) and the
* next bit set; 11 -> 16 starts the second path and is printed apart (reset_itail_pct).
VD0 d0_s 0 PWL(0 {0*vlogic} 500n {0*vlogic} 500.15n {1*vlogic} 620n {1*vlogic} 620.15n {0*vlogic} 1100n {0*vlogic} 1100.15n {1*vlogic})
RD0 d0_s P0 1.5k
VD1 d1_s 0 PWL(0 {0*vlogic} 380n {0*vlogic} 380.15n {1*vlogic} 620n {1*vlogic} 620.15n {0*vlogic} 980n {0*vlogic} 980.15n {1*vlogic} 1100n {1*vlogic} 1100.15n {0*vlogic})
RD1 d1_s P1 1.5k
VD2 d2_s 0 PWL(0 {0*vlogic} 260n {0*vlogic} 260.15n {1*vlogic} 380n {1*vlogic} 380.15n {0*vlogic} 860n {0*vlogic} 860.15n {1*vlogic})
RD2 d2_s P2 1.5k
VD3 d3_s 0 PWL(0 {0*vlogic} 140n {0*vlogic} 140.15n {1*vlogic} 620n {1*vlogic} 620.15n {0*vlogic} 740n {0*vlogic} 740.15n {1*vlogic} 860n {1*vlogic} 860.15n {0*vlogic})
RD3 d3_s P3 1.5k
VD4 d4_s 0 PWL(0 {1*vlogic} 140n {1*vlogic} 140.15n {0*vlogic} 620n {0*vlogic} 620.15n {1*vlogic})
RD4 d4_s P4 1.5k
* tank nodes: a sine about VDD at the range's amplitude, A/2 on each node in antiphase, through the inductor half's
* 1.533 ohm; the sources are the ammeters (the pair's drain currents, whose sum is the tail current)
VLPH VDD LPHS SIN(0 {-ahigh/2} {f0})
RLPH LPHS LPH 1.533
VLNH VDD LNHS SIN(0 {ahigh/2} {f0})
RLNH LNHS LNH 1.533
VLPL VDD LPLS SIN(0 {-alow/2} {f0})
RLPL LPLS LPL 1.533
VLNL VDD LNLS SIN(0 {alow/2} {f0})
RLNL LNLS LNL 1.533

* ---- DUT ----------------------------------------------------------------------
* high range: rail, dbufs, reference (OTAO joined to the pass gate), core
XVLH VDD VDDLH 0 vddl
XBRH RGH RHH RLH VDDLH 0 dbuf
XBEH ENP ENH ENBH VDDLH 0 dbuf
XBD0H P0 D0H D0BH VDDLH 0 dbuf
XBD1H P1 D1H D1BH VDDLH 0 dbuf
XBD2H P2 D2H D2BH VDDLH 0 dbuf
XBD3H P3 D3H D3BH VDDLH 0 dbuf
XBD4H P4 D4H D4BH VDDLH 0 dbuf
XRFH TH TL RHH RLH OTAOH OTAOH IREFH VDDLH 0 tailref
XCOREH LPH LNH IREFH ENH ENBH D0H D1H D2H D3H D4H D0BH D1BH D2BH D3BH D4BH RHH RLH VDD VDDLH 0 core
* low range: the same
XVLL VDD VDDLL 0 vddl
XBRL RGL RHL RLL VDDLL 0 dbuf
XBEL ENP ENL ENBL VDDLL 0 dbuf
XBD0L P0 D0L D0BL VDDLL 0 dbuf
XBD1L P1 D1L D1BL VDDLL 0 dbuf
XBD2L P2 D2L D2BL VDDLL 0 dbuf
XBD3L P3 D3L D3BL VDDLL 0 dbuf
XBD4L P4 D4L D4BL VDDLL 0 dbuf
XRFL TH TL RHL RLL OTAOL OTAOL IREFL VDDLL 0 tailref
XCOREL LPL LNL IREFL ENL ENBL D0L D1L D2L D3L D4L D0BL D1BL D2BL D3BL D4BL RHL RLL VDD VDDLL 0 core

* ---- measures (control section: one per slot and range, each checked) --------

* ---- saves --------------------------------------------------------------------
* only the tank sources (the pair's drain currents)
.save i(vlph) i(vlnh) i(vlpl) i(vlnl)

* ---- control ------------------------------------------------------------------
* The drain currents carry the 2.44 GHz displacement currents of the tank nodes: every current below is a mean over
* whole periods, on a grid of 20 points a period (20.4918 ps). Per slot k (start t_k = 20 + 120 k ns; k = 0 is EN's
* rise): the tail current over the period centred 20 ns after the slot's start against the mean of the slot's last
* 48 periods (19.7 ns, its settled value). step_itail_max_pct: the largest over the search's steps (slots 1-4 and
* 6-9) and both ranges; en_itail_pct: slot 0, both ranges; reset_itail_pct: slot 5. step_dip_itail_pct: the largest
* over the same steps of 1 - (least one-period mean in the 20 ns after the step) / (the lesser of the mean over the
* 10 ns before the step and the settled value), so that a monotonic step reads 0 (printed, no row).
.control
set num_threads=1
let ts = 1/(20*2.44e9)
tran 20.4918p 1220n 0 20.4918p
let ih = i(vlph) + i(vlnh)
let il = i(vlpl) + i(vlnl)
linearize ih il
let npts = length(ih)
if npts < 59530
  echo "tail_step: the transient ended early ($&npts points)"
  quit 1
end
let en_max = 0
let step_max = 0
let reset_max = 0
let dip_max = 0
let worst = -1
let worstr = -1
let dworst = -1
let dworstr = -1
let k = 0
while k < 10
  let i0 = floor((20e-9 + 120e-9*k)/ts)
  let i20 = floor((40e-9 + 120e-9*k)/ts) - 10
  let ib = floor((140e-9 + 120e-9*k)/ts) - 1
  let ia = ib - 959
  let ip = i0 - 480
  let r = 1
  while r >= 0
    if r = 1
      let iv = ih
    else
      let iv = il
    end
    let iset = mean(iv[ia,ib])
    let inow = mean(iv[i20,i20+19])
    let ibef = mean(iv[ip,i0-1])
    let imin = iset
    let j = 0
    while j < 48
      let ij = i0 + 20*j
      let ipm = mean(iv[ij,ij+19])
      if ipm < imin
        let imin = ipm
      end
      let j = j + 1
    end
    if iset < 0.5e-3
      echo "tail_step: slot $&k, range $&r: settled tail current $&iset A, below the pedestal: the core did not turn on"
      quit 1
    end
    let e = abs(inow/iset - 1)*100
    echo "* slot $&k range $&r (1 high, 0 low): I(+20 ns) $&inow A, I_settled $&iset A, error $&e %"
    if k = 0
      if e > en_max
        let en_max = e
      end
    end
    if k = 5
      if e > reset_max
        let reset_max = e
      end
    end
    let iref0 = ibef
    if iset < ibef
      let iref0 = iset
    end
    let dip = (1 - imin/iref0)*100
    if dip < 0
      let dip = 0
    end
    if k > 0
      if k <> 5
        echo "* slot $&k range $&r: least one-period current in the 20 ns after the step $&imin A, before $&ibef A, dip $&dip %"
        if dip > dip_max
          let dip_max = dip
          let dworst = k
          let dworstr = r
        end
        if e > step_max
          let step_max = e
          let worst = k
          let worstr = r
        end
      end
    end
    let r = r - 1
  end
  let k = k + 1
end
let step_itail_max_pct = step_max
let en_itail_pct = en_max
let reset_itail_pct = reset_max
let step_dip_itail_pct = dip_max
let itail16_high_ma = mean(ih[floor(120e-9/ts),floor(140e-9/ts)])*1e3
let itail16_low_ma = mean(il[floor(120e-9/ts),floor(140e-9/ts)])*1e3
echo "step_itail_max_pct = $&step_itail_max_pct"
echo "# step_itail_max_pct set by slot $&worst (1: 16->8, 2: 8->12, 3: 12->10, 4: 10->11, 6: 16->24, 7: 24->20, 8: 20->22, 9: 22->21), range $&worstr (1 high, 0 low)"
echo "en_itail_pct = $&en_itail_pct"
echo "reset_itail_pct = $&reset_itail_pct"
echo "step_dip_itail_pct = $&step_dip_itail_pct"
echo "# step_dip_itail_pct set by slot $&dworst, range $&dworstr (1 high, 0 low)"
echo "itail16_high_ma = $&itail16_high_ma"
echo "itail16_low_ma = $&itail16_low_ma"
.endc
.end
