* tail_step: the tail current's settling after EN and after each code step, on the drawn core (block core)

* The core as signoff gives it (the netlist extracted from its layout, capacitance only), with the tail reference,
* the input buffers and the VDDL rail as schematics. LP and LN are held at VDD through ammeters, so the pair carries
* the tail current and the tail node sits where the pair puts it; the DAC's gate line, bit gates and interlocks are the
* extracted ones. One instance a range, each with its own rail, reference and buffers; the code pins step through the
* search's sequence of tail_settle.

* ---- include ------------------------------------------------------------------
.include ../../build/netlist/tailref.spice
.include ../../build/netlist/dbuf.spice
.include ../../build/netlist/vddl.spice

* ---- options ------------------------------------------------------------------
.option method=gear reltol=1e-4

* ---- parameters ---------------------------------------------------------------
* vdd, vref from the corner (signoff)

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
* code pins (CODE4 = MSB), 0..VDD, 200 ps edges, 500 ohm, one slot of 150 ns per code: 16, 24, 16, 8, 12, 13, 12,
* 31, 0 (EN rises with 16), as tail_settle. 12 -> 31 is no SAR step (the search never adds more than the next bit):
* it sets up 31 -> 0 and is printed apart (up31_itail_pct).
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
* tank nodes held at VDD through 0 V ammeters: the tail current is the sum of each instance's two
VLPH VDD LPH 0
VLNH VDD LNH 0
VLPL VDD LPL 0
VLNL VDD LNL 0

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
* only the ammeters
.save i(vlph) i(vlnh) i(vlpl) i(vlnl)

* ---- control ------------------------------------------------------------------
* Per slot k (start t_k = 20 + 150 k ns; k = 0 is EN's rise): the tail current 20 ns after the slot's start against
* the mean of the slot's last 20 ns (its settled value), on a 20 ps grid. step_itail_max_pct: the largest over the
* SAR steps (slots 1-6 and 8) and both ranges; en_itail_pct: slot 0, both ranges. step_dip_itail_pct: the largest
* over the same steps of 1 - (least current in the 20 ns after the step) / (the lesser of the mean over the 10 ns
* before the step and the settled value), so that a monotonic step reads 0: the glitch itself, which the figure at
* 20 ns no longer sees once the line has recovered (printed, no row).
.control
set num_threads=1
tran 20p 1370n 0 100p
let ih = i(vlph) + i(vlnh)
let il = i(vlpl) + i(vlnl)
linearize ih il
let npts = length(ih)
if npts < 68500
  echo "tail_step: the transient ended early ($&npts points)"
  quit 1
end
let en_max = 0
let step_max = 0
let up31 = 0
let dip_max = 0
let worst = -1
let worstr = -1
let k = 0
while k < 9
  let i20 = 2000 + 7500*k
  let ia = 7500 + 7500*k
  let ib = 8499 + 7500*k
  let i0 = 1000 + 7500*k
  let ip = 500 + 7500*k
  let r = 1
  while r >= 0
    if r = 1
      let iset = mean(ih[ia,ib])
      let inow = ih[i20]
      let ibef = mean(ih[ip,i0])
      let imin = vecmin(ih[i0,i20])
    else
      let iset = mean(il[ia,ib])
      let inow = il[i20]
      let ibef = mean(il[ip,i0])
      let imin = vecmin(il[i0,i20])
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
    if k = 7
      if e > up31
        let up31 = e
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
      if k <> 7
        echo "* slot $&k range $&r: least current in the 20 ns after the step $&imin A, before $&ibef A, dip $&dip %"
        if dip > dip_max
          let dip_max = dip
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
let up31_itail_pct = up31
let step_dip_itail_pct = dip_max
let itail16_high_ma = mean(ih[7500,8499])*1e3
let itail16_low_ma = mean(il[7500,8499])*1e3
echo "step_itail_max_pct = $&step_itail_max_pct"
echo "# step_itail_max_pct set by slot $&worst (1: 16->24, 2: 24->16, 3: 16->8, 4: 8->12, 5: 12->13, 6: 13->12, 8: 31->0), range $&worstr (1 high, 0 low)"
echo "en_itail_pct = $&en_itail_pct"
echo "up31_itail_pct = $&up31_itail_pct"
echo "step_dip_itail_pct = $&step_dip_itail_pct"
echo "itail16_high_ma = $&itail16_high_ma"
echo "itail16_low_ma = $&itail16_low_ma"
.endc
.end
