* Representative cells of the search logic at transistor level, on the logic's local rail VDDDL (~0.82 VDDD).
* The search logic runs as a two-state model (d_cosim) in the calibration bench, which has no transistors; these
* kit cells switch as its first stage and its outputs do, so that the lv stress figure (vmax_lv_v) sees the
* clock feedthrough and Miller bumps of its cells at the rail they run on.
*   XFF : a synchroniser or SAR flop: reset flop clocked by CLKL, D = CMP, reset while EN is low
*   XINV, XBUF: an output stage driving a code bit (the Q of XFF) and its complement
* Needs the kit's sg13g2_stdcell.spice (the bench includes it).
.subckt logic_cells CLK D EN VDDDL VSS
XFF  q qn CLK D EN VDDDL VSS sg13g2_dfrbp_1
XINV y q VDDDL VSS sg13g2_inv_1
XBUF x qn VDDDL VSS sg13g2_buf_1
* the next cells' inputs and wire on each output: 5 fF (bench load)
CY y VSS 5f
CX x VSS 5f
.ends logic_cells
