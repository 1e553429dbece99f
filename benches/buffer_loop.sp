buffer_loop: unity-gain buffer loop gain with and without the ADC load
* ==================================================================================================
* buffer_loop.sp   Phase margin of the unity-gain buffer
* ==================================================================================================
* The loop is broken at the inverting input by 1 TH to the output and 1 F to the test source, which
* keeps the closed-loop operating point and leaves the loop gain at -v(out)/v(inn).

.include $ROOT/cells/buffer.sp
.include $ROOT/benches/lib/adc.sp
.include $ROOT/benches/lib/bias_bench.sp

* ---- Supply and bias -----------------------------------------------------------------------------

vdd    VDD  0  {vdd}
xbias  vbp  vbn  VDD  0  bias_bench
vin    inp  0  0.30

* ---- Loaded by the ADC in track ------------------------------------------------------------------

xload   inp  inn_load  out_load  vbp  VDD  0  buffer_core
lload   out_load  inn_load  1T
cload   inn_load  test      1
xadc    out_load  smp  VDD  0  VDD  0  adc_model

* ---- Unloaded -----------------------------------------------------------------------------------

xfree   inp  inn_free  out_free  vbp  VDD  0  buffer_core
lfree   out_free  inn_free  1T
cfree   inn_free  test      1

vtest   test  0  DC 0  AC 1

* ---- Phase margin over the input range ------------------------------------------------------------
* Run at the lowest input (0.15 V), the node common mode and VCM + 75 mV.

.control
set num_threads=1
let pm_load = vector(3)
let pm_free = vector(3)
let fu_load = vector(3)
let fu_free = vector(3)
let k = 0

foreach vcm 0.15 0.30 0.375
  alter vin dc = $vcm
  ac dec 50 1 100meg

  let gain_load = -v(out_load)/v(inn_load)
  let gain_free = -v(out_free)/v(inn_free)
  let db_load = db(gain_load)
  let db_free = db(gain_free)
  let ph_load = 180/pi*cph(gain_load)
  let ph_free = 180/pi*cph(gain_free)
  meas ac unity_load when db_load=0
  meas ac unity_free when db_free=0
  meas ac phase_load find ph_load at=unity_load
  meas ac phase_free find ph_free at=unity_free

  let pm_load[k] = 180 + phase_load
  let pm_free[k] = 180 + phase_free
  let fu_load[k] = unity_load
  let fu_free[k] = unity_free
  let k = k + 1
  destroy
end

* ---- Figures -------------------------------------------------------------------------------------

let pm_load_min = vecmin(pm_load)
let pm_free_min = vecmin(pm_free)
let pm_both = vector(2)
let pm_both[0] = pm_load_min
let pm_both[1] = pm_free_min
let pm = vecmin(pm_both)
let fu = vecmin(fu_load)/1e3
echo "pm_deg = $&pm"
echo "pm_load_deg = $&pm_load_min"
echo "pm_noload_deg = $&pm_free_min"
echo "ugf_load_khz = $&fu"
.endc

.end
