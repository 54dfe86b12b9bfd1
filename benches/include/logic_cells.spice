* Search-logic cells at transistor level, for the lv stress figure (d_cosim has none)
* XFF: a synchroniser or SAR flop; XINV, XBUF: a code bit's output stage. Needs the kit's sg13g2_stdcell.spice.
.subckt logic_cells CLK D EN VDDDL VSS
XFF  q qn CLK D EN VDDDL VSS sg13g2_dfrbp_1
XINV y q VDDDL VSS sg13g2_inv_1
XBUF x qn VDDDL VSS sg13g2_buf_1
* the next cells' inputs and wire on each output: 5 fF (bench load)
CY y VSS 5f
CX x VSS 5f
.ends logic_cells
