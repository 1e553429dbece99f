* vcm.sp   Common-mode reference against the knee of the NMOS loads
* --------------------------------------------------------------------------------------------------
* vcm_ref is loaded by the reference gates of the four cmfb cells, whose node inputs follow vcm, and
* by the bus parking switches. Beside it a 1.5u/300u load sits on a bias-cell load diode fed 25 nA
* PTAT and has its drain swept.
.include $ROOT/cells/vcm_ref.sp
.include $ROOT/cells/cmfb.sp
.include $ROOT/cells/tgate.sp

* ---- Supplies and reference ----------------------------------------------------------------------
* vcm_ref has its own supply source so that its current is read alone.

vdd   VDD   0  {vdd}
vddr  VDDR  0  {vdd}
bib   IBIAS 0  i=10n*(temper+273.15)/300.15
xref  IBIAS IBIAS VDD VDD sg13_lv_pmos w=0.3u l=20u ng=1

* ---- Reference and its load ----------------------------------------------------------------------

xvcm  IBIAS vcm VDDR 0 vcm_ref
vload vcm   ref 0
iinj  0     vcm 0
bnode node  0   v=v(vcm)
xcm1  node node ref cmo1 IBIAS VDD 0 cmfb
xcm2  node node ref cmo2 IBIAS VDD 0 cmfb
xcm3  node node ref cmo3 IBIAS VDD 0 cmfb
xcm4  node node ref cmo4 IBIAS VDD 0 cmfb

* ---- Bus parking kick ----------------------------------------------------------------------------
* Both bus lines are held at 0.1 V, the bottom of their range, and then parked on vcm at 200 us.

vbus  bus   0    0.1
vdrv  drive 0    pwl(0 {vdd} 190u {vdd} 190.01u 0)
vpark park  0    pwl(0 0 200u 0 200.01u {vdd})
xdrp  bus   busp drive VDD 0 tgate
xdrn  bus   busn drive VDD 0 tgate
xpkp  busp  ref  park  VDD 0 tgate
xpkn  busn  ref  park  VDD 0 tgate
xcwp  busp  0    cap_cmim w=5.77u l=5.77u
xcwn  busn  0    cap_cmim w=5.77u l=5.77u

* ---- Load knee -----------------------------------------------------------------------------------

bld   VDD   vbl  i=25n*(temper+273.15)/300.15
xlr   vbl   vbl  0 0 sg13_lv_nmos w=1.77u l=300u ng=1
vds   drain 0    0.3
xload drain vbl  0 0 sg13_lv_nmos w=1.5u  l=300u ng=1

.control
op
let vcm_v = v(vcm)
let iref_na = -i(vddr)*1e9
let load_na = i(vload)*1e9
let headroom_v = v(VDD) - v(vcm)
let feed_sd_v = v(VDD) - v(xvcm.g4)
let diode_vds = vector(4)
let diode_vds[0] = v(xvcm.g1) - v(xvcm.v1)
let diode_vds[1] = v(xvcm.g2) - v(xvcm.v2)
let diode_vds[2] = v(xvcm.g3) - v(xvcm.v3)
let diode_vds[3] = v(xvcm.g4) - v(vcm)
let diode_vds_v = vecmin(diode_vds)
set vcm_v = $&vcm_v
set iref_na = $&iref_na
set load_na = $&load_na
set headroom_v = $&headroom_v
set feed_sd_v = $&feed_sd_v
set diode_vds_v = $&diode_vds_v

* ---- Output resistance ---------------------------------------------------------------------------

dc iinj -1n 1n 1n
let rout_mohm = (v(vcm)[2] - v(vcm)[0]) / 2e-9 / 1e6
set rout_mohm = $&rout_mohm

* ---- Knee of the load ----------------------------------------------------------------------------
* measure.py knee reads the sweep and vcm and prints the knee figures.

dc vds 0.05 0.6 0.005
let id = -i(vds)
let vcm_column = id * 0 + $vcm_v
wrdata knee.txt id vcm_column

* ---- Kick and recovery ---------------------------------------------------------------------------

tran 0.2u 1m
meas tran vcm_rest find v(vcm) at=190u
meas tran vcm_dip min v(vcm) from=200u to=1m
let kick_mv = (vcm_rest - vcm_dip) * 1e3
let target = vcm_rest - 1m
meas tran back_at when v(vcm)=target rise=1 from=200u
let settle_us = (back_at - 200u) * 1e6

* ---- Figures -------------------------------------------------------------------------------------

echo "vcm_v = $vcm_v"
echo "headroom_v = $headroom_v"
echo "feed_sd_v = $feed_sd_v"
echo "diode_vds_v = $diode_vds_v"
echo "iref_na = $iref_na"
echo "load_na = $load_na"
echo "rout_mohm = $rout_mohm"
echo "kick_mv = $&kick_mv"
echo "settle_us = $&settle_us"
.endc
.end
