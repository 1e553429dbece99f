bus: on-resistance and leakage of the test-bus transmission gates
* ==================================================================================================
* bus.sp   Test-bus switch resistance and leakage
* ==================================================================================================

.include $ROOT/cells/tgate.sp
.include $ROOT/cells/testbus.sp

* ---- Supply and controls -------------------------------------------------------------------------

vdd    VDD  0  {vdd}
vc18   c18  0  0
vc19   c19  0  0
vc20   c20  0  0
vc21   c21  0  0
vc22   c22  0  0

* ---- Signal side ---------------------------------------------------------------------------------
* Every switch input follows vsig. x1p has its own 0 V source, which reads the leakage into that
* node while every switch is open.

vsig   sig   0    0.3
vx1p   x1p   sig  0
vtestp busp  sig  1m
vtestn busn  sig  1m

xbus  x1p sig sig sig sig sig sig sig sig busp busn c18 c19 c20 c21 c22
+ 0 0 0 0 VDD 0 testbus

.control
set num_threads=1
let ron_all = vector(10)
let k = 0
op
let top = v(VDD) - 0.1
let span = v(VDD) - 0.4
let supply = v(VDD)
set top = $&top
set span = $&span
set supply = $&supply
destroy

* ---- On-resistance, one control at a time --------------------------------------------------------
* 1 mV across each closed switch, signal swept from 0.1 V to VDD - 0.1 V.

foreach ctl c18 c19 c20 c21 c22
  alter v$ctl dc = $supply
  dc vsig 0.1 $top 0.01
  let ron_all[k] = vecmax(1m/abs(i(vtestp)))
  let ron_all[k+1] = vecmax(1m/abs(i(vtestn)))
  let k = k + 2
  alter v$ctl dc = 0
  destroy
end

* ---- Off leakage into a filter node --------------------------------------------------------------
* Node at 0.3 V with every switch open. The bus first moves 0.15 V either way, as it can in service,
* then over its whole range.

alter vsig dc = 0.3
dc vtestp -0.15 0.15 0.01
let leak = vecmax(abs(i(vx1p)))*1e12
set leak = $&leak
destroy
dc vtestp -0.2 $span 0.01
let leak_wide = vecmax(abs(i(vx1p)))*1e12

* ---- Figures -------------------------------------------------------------------------------------

let ron = vecmax(ron_all)/1e3
echo "ron_kohm = $&ron"
echo "leak_pa = $leak"
echo "leak_wide_pa = $&leak_wide"
.endc

.end
