* chain.sp   Whole IP from power-up: 10 Hz gain on the ADC samples, and settling
* --------------------------------------------------------------------------------------------------
* VDD ramps from 0 V in 100 us with every node at 0 V, TEN held low and TRST_N following VDD, and
* TCK never toggles. The sequencer must hand the filter the normal vector by itself. A 100 mV
* peak differential tone at 10 Hz runs until 150 ms, a zero crossing, and the input then rests at
* its common mode. ADC A samples both outputs at 1 kS/s; ADC B tracks OUTP for 2 ms and ends its
* track together with A's sample at 160 ms, which gives the settling figure.
.include $ROOT/benches/lib/cells.sp
.include $ROOT/cells/seq_cosim.sp
.include $ROOT/cells/leawell.sp
.include $ROOT/benches/lib/adc.sp

* ---- supply, reference and pins ------------------------------------------------------------------
vdd   VDD  0 pwl(0 0 100u {vdd})
vadc  VDDA 0 {vdd}
bib   IBIAS 0 i=10n*(temper+273.15)/300.15*(v(VDD)>0.5*{vdd} ? 1 : v(VDD)/(0.5*{vdd}))
vten  TEN  0 0
btrs  TRST_N 0 v=v(VDD)
vtck  TCK  0 0

* ---- input through 10 kOhm a side -----------------------------------------------------------------
bd    d    0 v=time < 0.15 ? 0.1*sin(2*pi*10*time) : 0
bsp   sp   0 v=0.5*v(VDD)+v(d)/2
bsn   sn   0 v=0.5*v(VDD)-v(d)/2
rsp   sp   INP 10k
rsn   sn   INN 10k

xdut  VDD 0 INP INN OUTP OUTN IBIAS TCK TRST_N TEN leawell vdd={vdd}

* ---- ADC A, 1 kS/s: reset 5 us, track 250 us, hold ----------------------------------------------
vrst  rst  0 pulse({vdd} 0 5u 10n 10n 994.98u 1m)
vclk  clk  0 pulse(0 {vdd} 5.1u 10n 10n 250u 1m)
xadp  OUTP smpp clk rst VDDA 0 adc_model
xadn  OUTN smpn clk rst VDDA 0 adc_model

* ---- ADC B on OUTP: reset, then a 2 ms track ending with A's track at 160.2551 ms ---------------
vrsb  rstb 0 pwl(0 {vdd} 158.25m {vdd} 158.25001m 0)
vclb  clkb 0 pwl(0 0 158.2551m 0 158.25511m {vdd} 160.2551m {vdd} 160.25511m 0)
xadb  OUTP smpb clkb rstb VDDA 0 adc_model

.control
tran 5u 160.4m 0 20u
let smpd = v(smpp)-v(smpn)
let vdiff = v(d)
wrdata chain.txt vdiff smpd v(clk)
wrdata settle.txt v(smpp) v(smpb)
.endc
.end
