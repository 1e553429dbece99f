* unit_ac.sp   Small-signal admittances of the units, the cmfb and the buffer path
* --------------------------------------------------------------------------------------------------
* Each unit kind appears twice, once driven at its input with its output held at vcm and once driven
* at its output with its input held, which gives the four differential two-port admittances. The
* buffer path is one side of the output: the mux switch, the off bus switch beside it, the buffer
* and the ADC held in track.
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/cells/gm_unit.sp
.include $ROOT/cells/gm_input.sp
.include $ROOT/cells/cmfb.sp
.include $ROOT/cells/vcm_ref.sp
.include $ROOT/cells/bias.sp
.include $ROOT/cells/tgate.sp
.include $ROOT/cells/buffer.sp
.include $ROOT/benches/lib/adc.sp
.include $ROOT/benches/model/unit_bias.sp
.include $ROOT/benches/model/fanout.sp

vd    d 0 dc 0 ac 1
vo    o 0 dc 0 ac 1
vadc  VDDA 0 {vdd}

* ---- internal unit, input driven ---------------------------------------------------------------
bap   ap 0 v=v(vcm)+v(d)/2
ban   an 0 v=v(vcm)-v(d)/2
baq   aq 0 v=v(vcm)
bar   ar 0 v=v(vcm)
xua   ap an aq ar cmc VDD 0 vbt vls vcm VDD 0 gm_unit

* ---- internal unit, output driven --------------------------------------------------------------
bbp   bp 0 v=v(vcm)
bbn   bn 0 v=v(vcm)
bbq   bq 0 v=v(vcm)+v(o)/2
bbr   br 0 v=v(vcm)-v(o)/2
xub   bp bn bq br cmc VDD 0 vbt vls vcm VDD 0 gm_unit

* ---- input unit, input driven ------------------------------------------------------------------
bcp   cp 0 v=v(cmi)+v(d)/2
bcn   cn 0 v=v(cmi)-v(d)/2
bcq   cq 0 v=v(vcm)
bcr   cr 0 v=v(vcm)
xia   cp cn cq cr cmc VDD 0 vbti vlsi vcm  VDD 0 gm_input

* ---- input unit, output driven -----------------------------------------------------------------
bdp   dp 0 v=v(cmi)
bdn   dn 0 v=v(cmi)
bdq   dq 0 v=v(vcm)+v(o)/2
bdr   dr 0 v=v(vcm)-v(o)/2
xib   dp dn dq dr cmc VDD 0 vbti vlsi vcm  VDD 0 gm_input

* ---- cmfb input --------------------------------------------------------------------------------
bep   ep 0 v=v(vcm)+v(d)/2
ben   en 0 v=v(vcm)-v(d)/2
xcm   ep en vcm ecmc IBIAS VDD 0 cmfb

* ---- buffer path into the ADC ------------------------------------------------------------------
bfx   fx 0 v=v(vcm)+v(d)/2
bfz   fz 0 v=v(vcm)
xfm   fx fi VDD VDD 0 tgate
xfb   fz fi 0 VDD 0 tgate
xbuf  fi fo IBIAS VDD 0 buffer
xadc  fo fs VDD 0 VDDA 0 adc_model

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
xib1  idle IBIAS VDD 0 idle_buffer

.control
op
print v(vcm)

ac lin 1 250 250
let y11u = -(i(bap)-i(ban))/2
let y21u = -(i(baq)-i(bar))/2
let y12u = -(i(bbp)-i(bbn))/2
let y22u = -(i(bbq)-i(bbr))/2
let y21i = -(i(bcq)-i(bcr))/2
let y22i = -(i(bdq)-i(bdr))/2
let y11c = -(i(bep)-i(ben))/2
let y11b = -2*i(bfx)
wrdata admittance.txt real(y11u) imag(y11u) real(y21u) imag(y21u) real(y12u) imag(y12u) real(y22u) imag(y22u) real(y21i) imag(y21i) real(y22i) imag(y22i) real(y11c) imag(y11c) real(y11b) imag(y11b)

ac dec 20 1 1meg
let hbuf = v(fs)/(v(fx)-v(vcm))
wrdata buffer.txt real(hbuf) imag(hbuf)
.endc
.end
