* unit.sp   Transfer, G, output conductance and headroom of the two unit kinds
* --------------------------------------------------------------------------------------------------
* The termination unit has its crossed inputs on its own outputs, as U2 and U9 are wired, and both
* swing with the differential sweep around vcm. The input unit takes the sweep on its wells at
* mid-supply with its outputs held at vcm, as U1a is wired. A second copy of each kind has its
* inputs held and its outputs swept, which gives the output conductance. cmc comes from a copy of
* the cmfb's output diode at its balance current, so every steering leg runs as in the filter.
.include $ROOT/cells/gm_core.sp
.include $ROOT/cells/gm_unit.sp
.include $ROOT/cells/gm_input.sp
.include $ROOT/cells/vcm_ref.sp
.include $ROOT/cells/bias.sp

vdd   VDD 0 {vdd}
bib   IBIAS 0 i=10n*(temper+273.15)/300.15
xbias IBIAS vbt vbti vls vlsi vcm VDD 0 bias

* ---- cmc at the cmfb's balance -----------------------------------------------------------------
xcmt  cmc IBIAS VDD VDD sg13_lv_pmos w=0.3u l=20u ng=1
xcmd  cmc cmc 0 0 sg13_lv_nmos w=0.75u l=50u ng=2

vd    d 0 0
vo    o 0 0
vcmi  cmi 0 {vdd/2}

* ---- termination unit, transfer ----------------------------------------------------------------
btp   tp 0 v=v(vcm)+v(d)/2
btn   tn 0 v=v(vcm)-v(d)/2
xterm tn tp tp tn cmc VDD 0 vbt vls vcm VDD 0 gm_unit

* ---- input unit, transfer ----------------------------------------------------------------------
bip   ip 0 v=v(cmi)+v(d)/2
bin   in 0 v=v(cmi)-v(d)/2
bop   op 0 v=v(vcm)
bon   on 0 v=v(vcm)
xin   ip in op on cmc VDD 0 vbti vlsi vcm  VDD 0 gm_input

* ---- output conductance of both kinds ----------------------------------------------------------
bgi   gi 0 v=v(vcm)
bgp   gp 0 v=v(vcm)+v(o)/2
bgn   gn 0 v=v(vcm)-v(o)/2
xgt   gi gi gp gn cmc VDD 0 vbt vls vcm VDD 0 gm_unit
bhp   hp 0 v=v(vcm)+v(o)/2
bhn   hn 0 v=v(vcm)-v(o)/2
xgi   cmi cmi hp hn cmc VDD 0 vbti vlsi vcm  VDD 0 gm_input

.control
op
print v(vcm)
let vcm_v = v(vcm)
print vcm_v

* ---- internal unit at rest ---------------------------------------------------------------------
* The unit's forward V_SB beside its replica's in the bias cell, the headroom of the replica's
* first stack feed and the V_DS of the unit's shift sink.
let vsb_unit_v = (v(xterm.s1)+v(xterm.s2))/2 - v(vcm)
let vsb_replica_v = v(xbias.rs) - v(xbias.rw)
let feed_vsd_v = v(VDD) - v(xbias.q1)
let shift_vds_v = v(xterm.g)
print vsb_unit_v vsb_replica_v feed_vsd_v shift_vds_v

dc vd -0.3 0.3 0.002
let iterm = (i(btn)-i(btp))/2
let iin = (i(bop)-i(bon))/2
wrdata unit.txt iterm iin

dc vo -0.02 0.02 0.002
let goterm = (i(bgn)-i(bgp))/2
let goin = (i(bhn)-i(bhp))/2
wrdata unit_go.txt goterm goin

* ---- input unit over the input common mode -----------------------------------------------------
* The fold node, the common sources and the tails' drains give the pair's and the tails' V_SD.
let vsup = v(VDD)
let top = vsup[0]-0.25
set top = $&top
dc vcmi 0.25 $top 0.01
let slow = (v(xin.s1)+v(xin.s2)-abs(v(xin.s1)-v(xin.s2)))/2
let fhigh = (v(xin.fp)+v(xin.fn)+abs(v(xin.fp)-v(xin.fn)))/2
let thigh = (v(xin.t1)+v(xin.t2)+abs(v(xin.t1)-v(xin.t2)))/2
let pairvsd = slow - fhigh
let tailvsd = v(VDD) - thigh
let vsbin = v(xin.s1) - v(cmi)
meas dc pair_vsd_min_v min pairvsd
meas dc tail_vsd_min_v min tailvsd
meas dc vsb_input_min_v min vsbin
meas dc vsb_input_max_v max vsbin
.endc
.end
