* unit_grid.sp   Output current of both unit kinds over input and output voltage
* --------------------------------------------------------------------------------------------------
* Each unit's differential input and output are swept independently around their common modes,
* because in a coupling unit the output follows the input in phase while a termination unit's
* output is its input inverted, and the pair's drain voltage bends the transfer differently.
* The deck was first typed out by a short script that was not kept, so it is maintained by hand.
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

* ---- internal unit -----------------------------------------------------------------------------
bup   up 0 v=v(vcm)+v(d)/2
bun   un 0 v=v(vcm)-v(d)/2
buq   uq 0 v=v(vcm)+v(o)/2
bur   ur 0 v=v(vcm)-v(o)/2
xunit up un uq ur cmc VDD 0 vbt vls vcm VDD 0 gm_unit

* ---- input unit --------------------------------------------------------------------------------
bip   ip 0 v=v(cmi)+v(d)/2
bin   in 0 v=v(cmi)-v(d)/2
biq   iq 0 v=v(vcm)+v(o)/2
bir   ir 0 v=v(vcm)-v(o)/2
xin   ip in iq ir cmc VDD 0 vbti vlsi vcm  VDD 0 gm_input

* ---- bias fan-out of the filter ------------------------------------------------------------------
bidle idle 0 v=v(vcm)
xiu1  idle cmc vbt vls VDD 0 idle_unit
xiu2  idle cmc vbt vls VDD 0 idle_unit
xiu3  idle cmc vbt vls VDD 0 idle_unit
xiu4  idle cmc vbt vls VDD 0 idle_unit
xiu5  idle cmc vbt vls VDD 0 idle_unit
xiu6  idle cmc vbt vls VDD 0 idle_unit
xiu7  idle cmc vbt vls VDD 0 idle_unit
xic1  idle vcm IBIAS VDD 0 idle_cmfb
xic2  idle vcm IBIAS VDD 0 idle_cmfb
xic3  idle vcm IBIAS VDD 0 idle_cmfb
xic4  idle vcm IBIAS VDD 0 idle_cmfb
xii1  cmi idle cmc vbti vlsi VDD 0 idle_input
xib1  idle IBIAS VDD 0 idle_buffer
xib2  idle IBIAS VDD 0 idle_buffer

.control
dc vd -0.4 0.4 0.02 vo -0.4 0.4 0.025
let iunit = (i(buq)-i(bur))/2
let iinput = (i(biq)-i(bir))/2
let vout = v(uq)-v(ur)
wrdata grid.txt iunit iinput vout
.endc
.end
