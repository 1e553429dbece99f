* unit.sp   Transfer, G and HD3 of one gm_unit, as a termination and as an input unit
* --------------------------------------------------------------------------------------------------
* The termination unit has its crossed inputs on its own outputs, as U2 and U9 are wired, and both
* swing with the differential sweep around vcm. The input unit takes the sweep on its wells at
* mid-supply with its outputs held at vcm, as U1a is wired. cmc is held at the level the cmfb
* settles to at the typical corner; the differential current does not depend on it to first order.
.include $ROOT/cells/gm_core.sp
.include $ROOT/cells/gm_unit.sp
.include $ROOT/cells/vcm_ref.sp
.include $ROOT/cells/bias.sp

vdd   VDD 0 {vdd}
bib   IBIAS 0 i=10n*(temper+273.15)/300.15
xbias IBIAS vbt vbti vbl vbli vls vlsi vcm VDD 0 bias
vcmc  cmc 0 0.25

vd    d 0 0

* ---- termination unit -----------------------------------------------------------------------
btp   tp 0 v=v(vcm)+v(d)/2
btn   tn 0 v=v(vcm)-v(d)/2
xterm tn tp tp tn cmc VDD 0 vbt vbl vls VDD 0 gm_unit

* ---- input unit -------------------------------------------------------------------------------
bip   ip 0 v={vdd/2}+v(d)/2
bin   in 0 v={vdd/2}-v(d)/2
bop   op 0 v=v(vcm)
bon   on 0 v=v(vcm)
xin   ip in op on cmc VDD 0 vbti vbli vlsi VDD 0 gm_unit

.control
dc vd -0.3 0.3 0.002
let iterm = (i(btn)-i(btp))/2
let iin = (i(bop)-i(bon))/2
wrdata unit.txt iterm iin
.endc
.end
