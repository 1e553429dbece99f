* unit_offset.sp   Output currents of one filter's units and buffers at zero input, for mismatch
* --------------------------------------------------------------------------------------------------
* Eight internal units, two input units and two buffers, each with its own mismatch draw, with their
* inputs on one common mode and their outputs held at vcm. The input-referred offset of a unit is
* its output current (I_p - I_n)/2 at zero input over its G, and a buffer's is its output less
* its input.
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/cells/gm_unit.sp
.include $ROOT/cells/gm_input.sp
.include $ROOT/cells/cmfb.sp
.include $ROOT/cells/vcm_ref.sp
.include $ROOT/cells/bias.sp
.include $ROOT/cells/buffer.sp
.include $ROOT/benches/model/unit_bias.sp
.include $ROOT/benches/model/fanout.sp

vsweep s 0 0
boi   oi 0 v=v(vcm)

* ---- internal units ----------------------------------------------------------------------------
bu1p  u1p 0 v=v(vcm)
bu1n  u1n 0 v=v(vcm)
xu1   oi oi u1p u1n cmc VDD 0 vbt vls vcm VDD 0 gm_unit
bu2p  u2p 0 v=v(vcm)
bu2n  u2n 0 v=v(vcm)
xu2   oi oi u2p u2n cmc VDD 0 vbt vls vcm VDD 0 gm_unit
bu3p  u3p 0 v=v(vcm)
bu3n  u3n 0 v=v(vcm)
xu3   oi oi u3p u3n cmc VDD 0 vbt vls vcm VDD 0 gm_unit
bu4p  u4p 0 v=v(vcm)
bu4n  u4n 0 v=v(vcm)
xu4   oi oi u4p u4n cmc VDD 0 vbt vls vcm VDD 0 gm_unit
bu5p  u5p 0 v=v(vcm)
bu5n  u5n 0 v=v(vcm)
xu5   oi oi u5p u5n cmc VDD 0 vbt vls vcm VDD 0 gm_unit
bu6p  u6p 0 v=v(vcm)
bu6n  u6n 0 v=v(vcm)
xu6   oi oi u6p u6n cmc VDD 0 vbt vls vcm VDD 0 gm_unit
bu7p  u7p 0 v=v(vcm)
bu7n  u7n 0 v=v(vcm)
xu7   oi oi u7p u7n cmc VDD 0 vbt vls vcm VDD 0 gm_unit
bu8p  u8p 0 v=v(vcm)
bu8n  u8n 0 v=v(vcm)
xu8   oi oi u8p u8n cmc VDD 0 vbt vls vcm VDD 0 gm_unit

* ---- input units -------------------------------------------------------------------------------
bi1p  i1p 0 v=v(vcm)
bi1n  i1n 0 v=v(vcm)
xi1   cmi cmi i1p i1n cmc VDD 0 vbti vlsi vcm  VDD 0 gm_input
bi2p  i2p 0 v=v(vcm)
bi2n  i2n 0 v=v(vcm)
xi2   cmi cmi i2p i2n cmc VDD 0 vbti vlsi vcm  VDD 0 gm_input

* ---- buffers -----------------------------------------------------------------------------------
xb1   oi ob1 IBIAS VDD 0 buffer
xb2   oi ob2 IBIAS VDD 0 buffer

* ---- bias fan-out of the filter ----------------------------------------------------------------
bidle idle 0 v=v(vcm)
xic1  idle vcm IBIAS VDD 0 idle_cmfb
xic2  idle vcm IBIAS VDD 0 idle_cmfb
xic3  idle vcm IBIAS VDD 0 idle_cmfb
xic4  idle vcm IBIAS VDD 0 idle_cmfb

.control
dc vsweep 0 0 1
let iu1 = (i(bu1p)-i(bu1n))/2
let iu2 = (i(bu2p)-i(bu2n))/2
let iu3 = (i(bu3p)-i(bu3n))/2
let iu4 = (i(bu4p)-i(bu4n))/2
let iu5 = (i(bu5p)-i(bu5n))/2
let iu6 = (i(bu6p)-i(bu6n))/2
let iu7 = (i(bu7p)-i(bu7n))/2
let iu8 = (i(bu8p)-i(bu8n))/2
let ii1 = (i(bi1p)-i(bi1n))/2
let ii2 = (i(bi2p)-i(bi2n))/2
let buf1 = v(ob1)-v(oi)
let buf2 = v(ob2)-v(oi)
wrdata offsets.txt iu1 iu2 iu3 iu4 iu5 iu6 iu7 iu8 ii1 ii2 buf1 buf2
.endc
.end
