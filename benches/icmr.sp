* icmr.sp   Gain and bulk current over the input common mode
* --------------------------------------------------------------------------------------------------
* The gain at 10 Hz is taken as the DC gain, from two sweeps at +-5 mV differential, because the
* filter's response at 10 Hz lies within 1e-5 dB of DC. The extra unit xue stands for one
* internal unit, with its wells on its own node through the ammeters vep and ven.
*
* f1..f8 are the input fingers' forward V_SB in U1a and U1b and f9..f12 those of xue, and the
* measurement prints the lowest and highest of each kind over 0.25 V..VDD-0.25 V. The wells' share
* of G is estimated from xue's well current as I/(n_j U_T), with n_j = 1.9 and G = 40 nS.
.include $ROOT/benches/lib/cells.sp
.include $ROOT/benches/lib/adc.sp
.include $ROOT/benches/lib/ctl_normal.sp
.include $ROOT/benches/lib/stimulus.sp
.include $ROOT/benches/lib/dut_track.sp

* ---- one internal unit, as U2 is wired ---------------------------------------------------------
bibx  ibx 0 i=10n*(temper+273.15)/300.15
xbx   ibx vbtx vbtix vlsx vlsix vcmx VDD 0 bias
xue   wn wp xp xn cmx VDD 0 vbtx vlsx vcmx VDD 0 gm_unit
vep   xp wp 0
ven   xn wn 0
xce   xp xn vcmx cmx ibx VDD 0 cmfb

.control
op
let vsup = v(VDD)
set supply = $&vsup
alter vd dc = 5m
dc vcmin 0 $supply 0.025
let vhi = v(smpp)-v(smpn)
alter vd dc = -5m
dc vcmin 0 $supply 0.025
let vlo = v(smpp)-v(smpn)
* A sweep point where the output inverts or dies is clamped to a gain of 1e-9, so it reads -180 dB
* and fails, rather than stopping the run with a negative argument to db().
let rise = dc1.vhi-vlo
let gain_db = db((rise+abs(rise))/2/10m + 1e-9)

* forward V_S - V_B of every input device of U1a, U1b and the extra unit
let s1a = v(xdut.xfilt.xu1a.s1)
let s2a = v(xdut.xfilt.xu1a.s2)
let s1b = v(xdut.xfilt.xu1b.s1)
let s2b = v(xdut.xfilt.xu1b.s2)
let wp1 = v(xdut.xfilt.u1p)
let wn1 = v(xdut.xfilt.u1n)
let f1 = s1a-wp1
let f2 = s1a-wn1
let f3 = s2a-wp1
let f4 = s2a-wn1
let f5 = s1b-wp1
let f6 = s1b-wn1
let f7 = s2b-wp1
let f8 = s2b-wn1
let f9 = v(xue.s1)-v(wp)
let f10 = v(xue.s1)-v(wn)
let f11 = v(xue.s2)-v(wp)
let f12 = v(xue.s2)-v(wn)
let bulk1 = i(vip)
let bulk2 = i(vin)
let bulk3 = i(vep)
let bulk4 = i(ven)
wrdata icmr.txt gain_db bulk1 bulk2 bulk3 bulk4 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12
.endc
.end
