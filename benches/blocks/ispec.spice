* ispec: specific current per square of sg13_hv_nmos at the pair's L (gm/ID method)

* ---- include ------------------------------------------------------------------
* (models and cells come from signoff)

* ---- options ------------------------------------------------------------------
.option method=gear reltol=1e-4

* ---- parameters ---------------------------------------------------------------
* Test device: one pair finger's shape, W 10 um (bench choice), L 0.45 um; V_DS 0.6 V (saturated, as the pair at
* its current peak); V_SB 0 (source and body at VSS).
.param wt=10u lt=0.45u vds=0.6

* ---- sources ------------------------------------------------------------------
VG g 0 0.5
VD d_s 0 {vds}
* 0 V ammeter in the drain
VID d_s d 0

* ---- DUT ----------------------------------------------------------------------
XM1 d g 0 0 sg13_hv_nmos w={wt} l={lt} ng=1 m=1

* ---- measures (in control) ----------------------------------------------------
* ---- saves --------------------------------------------------------------------
.save i(vid)

* ---- control ------------------------------------------------------------------
.control
set num_threads=1
dc vg 0.1 1.4 1m
let ut = 1.380649e-23*(27+273.15)/1.602177e-19
let id = i(vid)
let gm = deriv(id)
let gmut = gm*ut/id
* weak-inversion plateau: 1/n
let gmax = vecmax(gmut)
let n_slope = 1/gmax
* EKV: gm n U_T/I_D = 1/(0.5 + sqrt(0.25 + IC)), so IC = 1 where gm U_T/I_D falls to 1/(0.5 + sqrt(1.25)) = 0.618
* of its plateau: the first V_GS above the plateau there; I_spec per square is I_D there over W/L
let target = 0.6180*gmax
meas dc vg_ic1 when gmut=target fall=1
meas dc id_ic1 find id when gmut=target fall=1
let sq = 0.45e-6/10e-6
let ispec_sq = id_ic1*sq
let ispec_ua = ispec_sq*1e6
* pair device: W 400 um / L 0.45 um at 1.95 mA (the high range's typical 3.9 mA split between the two)
let ic_pair = 1.95e-3/(ispec_sq*400/0.45)
echo "ispec_ua = $&ispec_ua"
echo "n_slope = $&n_slope"
echo "vgs_ic1_v = $&vg_ic1"
echo "ic_pair = $&ic_pair"
.endc
.end
