* unit_dc.sp   Large-signal transfer and output conductance of both unit kinds
* --------------------------------------------------------------------------------------------------
* The same circuits as the unit bench. The termination unit has its crossed inputs on its own
* outputs, the input unit takes the sweep on its wells at mid-supply with its outputs at vcm, and a
* second copy of each kind has its inputs held and its outputs swept.
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/cells/gm_unit.sp
.include $ROOT/cells/gm_input.sp
.include $ROOT/cells/vcm_ref.sp
.include $ROOT/cells/bias.sp
.include $ROOT/benches/model/unit_bias.sp
.include $ROOT/cells/cmfb.sp
.include $ROOT/cells/buffer.sp
.include $ROOT/benches/model/fanout.sp

vd    d 0 0
vo    o 0 0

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

* ---- bias fan-out of the filter ------------------------------------------------------------------
bidle idle 0 v=v(vcm)
xiu1  idle cmc vbt vls VDD 0 idle_unit
xiu2  idle cmc vbt vls VDD 0 idle_unit
xiu3  idle cmc vbt vls VDD 0 idle_unit
xiu4  idle cmc vbt vls VDD 0 idle_unit
xiu5  idle cmc vbt vls VDD 0 idle_unit
xiu6  idle cmc vbt vls VDD 0 idle_unit
xic1  idle vcm IBIAS VDD 0 idle_cmfb
xic2  idle vcm IBIAS VDD 0 idle_cmfb
xic3  idle vcm IBIAS VDD 0 idle_cmfb
xic4  idle vcm IBIAS VDD 0 idle_cmfb
xib1  idle IBIAS VDD 0 idle_buffer
xib2  idle IBIAS VDD 0 idle_buffer

.control
dc vd -0.3 0.3 0.005
let iterm = (i(btn)-i(btp))/2
let iin = (i(bop)-i(bon))/2
wrdata transfer.txt iterm iin

dc vo -0.02 0.02 0.002
let goterm = (i(bgn)-i(bgp))/2
let goin = (i(bhn)-i(bhp))/2
wrdata output.txt goterm goin
.endc
.end
