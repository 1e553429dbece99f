* chain.sp   Whole IP from power-up: 10 Hz gain on the ADC samples, and settling
* --------------------------------------------------------------------------------------------------
* VDD ramps from 0 V in 100 us with every node at 0 V, TEN held low and TRST_N following VDD, and
* TCK never toggles. The sequencer must hand the filter the normal word by itself. A 100 mV peak
* differential tone at 10 Hz rises with the supply and stops at a zero crossing at 120 ms, after
* which the input rests at its common mode. The gain is fitted to the samples of the one whole
* period from 20 ms to 120 ms.
*
* ADC A samples both outputs at 1 kS/s until 120 ms, pauses, and takes one more sample at 131 ms.
* ADC B tracks OUTP alone from 123 ms and opens 0.25 ms before that sample's reset, so the two
* capacitors never share the output. The settling figure compares A's 250 us track with B's value.
.include $ROOT/benches/lib/cells.sp
.include $ROOT/cells/seq_cosim.sp
.include $ROOT/cells/leawell.sp
.include $ROOT/benches/lib/adc.sp
.include $ROOT/benches/lib/powerup.sp

* ---- ADC supply and pins -------------------------------------------------------------------------
* The sequencer's bridges have 1 us edges, since the filter needs nothing faster and each sharper
* edge adds breakpoints and time steps to a long run.
vadc  VDDA 0 {vdd}
vten  TEN  0 0
btrs  TRST_N 0 v=v(VDD)
vtck  TCK  0 0

* ---- Input through 10 kOhm a side ----------------------------------------------------------------
* The tone's phase puts a zero crossing at 120 ms. It is scaled by the supply ramp, so the pins
* stay at 0 V while VDD does.
bd    d    0 v=time < 0.12 ? 0.1*sin(2*pi*10*(time-0.12))*min(1, v(VDD)/{vdd}) : 0
bsp   sp   0 v=0.5*v(VDD)+v(d)/2
bsn   sn   0 v=0.5*v(VDD)-v(d)/2
rsp   sp   INP 10k
rsn   sn   INN 10k

xdut  VDD 0 INP INN OUTP OUTN IBIAS TCK TRST_N TEN leawell vdd={vdd} edge=1u

* ---- ADC A, 1 kS/s: reset 5 us, track 250 us, hold -----------------------------------------------
* The track pulses are gated off from 120.6 ms to 130.9 ms, while the clock is low, so that B has
* the output to itself.
vrst  rst  0 pulse({vdd} 0 5u 10n 10n 994.98u 1m)
vclkp clkp 0 pulse(0 {vdd} 5.1u 10n 10n 250u 1m)
bclk  clk  0 v=(time < 0.1206 || time > 0.1309) ? v(clkp) : 0
xadp  OUTP smpp clk rst VDDA 0 adc_model
xadn  OUTN smpn clk rst VDDA 0 adc_model

* ---- ADC B on OUTP: reset, then a track from 123 ms to 130.75 ms ---------------------------------
vrsb  rstb 0 pwl(0 {vdd} 123m {vdd} 123.00001m 0)
vclb  clkb 0 pwl(0 0 123.0051m 0 123.00511m {vdd} 130.75m {vdd} 130.75001m 0)
xadb  OUTP smpb clkb rstb VDDA 0 adc_model

.save v(d) v(smpp) v(smpn) v(smpb) v(clk) v(clkb) v(rst) v(xdut.ctl17)
.save v(xdut.xcore.x1p) v(xdut.xcore.x1n) v(xdut.xcore.x2p) v(xdut.xcore.x2n)
.save v(xdut.xcore.x3p) v(xdut.xcore.x3n) v(xdut.xcore.x4p) v(xdut.xcore.x4n)

.control
* reltol 1e-3 here, against 1e-4 for the other benches, takes a third of the time points. Over the
* first 12 ms at tt the held samples moved by at most 9 uV and the track ends by 6 uV, against the
* 370 uV that the settling limit allows.
option reltol=1e-3
tran 5u 131.3m 0 20u
let smpd = v(smpp)-v(smpn)
let vdiff = v(d)
wrdata chain.txt vdiff smpd v(clk) v(xdut.ctl17)
wrdata settle.txt v(smpp) v(smpb) v(clk) v(clkb) v(rst)

* ---- lowest node voltage under the tone, the V_DS left to the NMOS loads --------------------------
let lowa = (v(xdut.xcore.x1p)+v(xdut.xcore.x1n)-abs(v(xdut.xcore.x1p)-v(xdut.xcore.x1n)))/2
let lowb = (v(xdut.xcore.x2p)+v(xdut.xcore.x2n)-abs(v(xdut.xcore.x2p)-v(xdut.xcore.x2n)))/2
let lowc = (v(xdut.xcore.x3p)+v(xdut.xcore.x3n)-abs(v(xdut.xcore.x3p)-v(xdut.xcore.x3n)))/2
let lowd = (v(xdut.xcore.x4p)+v(xdut.xcore.x4n)-abs(v(xdut.xcore.x4p)-v(xdut.xcore.x4n)))/2
let lowab = (lowa+lowb-abs(lowa-lowb))/2
let lowcd = (lowc+lowd-abs(lowc-lowd))/2
let lowest = (lowab+lowcd-abs(lowab-lowcd))/2
meas tran load_vds_min_v min lowest from=20m to=120m
.endc
.end
