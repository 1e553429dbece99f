buffer_loop: unity-gain buffer loop gain with and without the ADC load
* ==================================================================================================
* buffer_loop.sp   Phase margin of the unity-gain buffer
* ==================================================================================================
* The loop is opened on the wire from the output to the inverting input by Middlebrook's double
* injection, a series voltage vj and a shunt current ij into the output. Every load stays on the
* output, among them the inverting input's gate, whose well capacitance goes to VDD.

.include $ROOT/cells/buffer.sp
.include $ROOT/cells/vcm_ref.sp
.include $ROOT/benches/lib/adc.sp
.include $ROOT/benches/lib/bias_bench.sp

* ---- Supply and input level ----------------------------------------------------------------------
* The input sits at the corner's vcm, which X4 carries, and 75 mV either side of it for full scale.

vdd    VDD    0       {vdd}
xref   vbr    vbnr    VDD  0  bias_bench
xvcm   vbr    vcm     VDD  0  vcm_ref
evcm   level  0       vcm  0  1
vlevel inp    level   0

* ---- Loaded by the ADC in track ------------------------------------------------------------------

xbl    vbl    vbnl    VDD  0  bias_bench
xload  inp    inn_load  out_load  vbl  VDD  0  buffer_core
vjl    inn_load  out_load  dc 0 ac 0
ijl    0      out_load  dc 0 ac 0
xadc   out_load  smp  VDD  0  VDD  0  adc_model

* ---- Unloaded ------------------------------------------------------------------------------------

xbf    vbf    vbnf    VDD  0  bias_bench
xfree  inp    inn_free  out_free  vbf  VDD  0  buffer_core
vjf    inn_free  out_free  dc 0 ac 0
ijf    0      out_free  dc 0 ac 0

* ---- Loop gain at each level ---------------------------------------------------------------------

.control
set num_threads=1
let k = 0
foreach offset -0.075 0 0.075
  alter vlevel dc = $offset
  op
  let level = v(inp)
  echo "# level $&k: input at $&level V"

  alter vjl ac = 1
  alter vjf ac = 1
  ac dec 50 1 100meg
  let tv_load = -v(out_load)/v(inn_load)
  let tv_free = -v(out_free)/v(inn_free)
  set fname = loop_load_l{$&k}_v.txt
  wrdata $fname tv_load
  set fname = loop_noload_l{$&k}_v.txt
  wrdata $fname tv_free
  alter vjl ac = 0
  alter vjf ac = 0

  alter ijl ac = 1
  alter ijf ac = 1
  ac dec 50 1 100meg
  let ix_load = -i(vjl)
  let ix_free = -i(vjf)
  set fname = loop_load_l{$&k}_i.txt
  wrdata $fname ix_load
  set fname = loop_noload_l{$&k}_i.txt
  wrdata $fname ix_free
  alter ijl ac = 0
  alter ijf ac = 0
  let k = k + 1
end
.endc

.end
