* settle_full.sp   Output settling at full-scale DC input, continuous 1 kS/s sampling
* --------------------------------------------------------------------------------------------------
* The input holds +150 mV, then -150 mV differential (the peaks of 300 mVpp), each from its own
* operating point, while both ADCs sample continuously: reset 5 us, track 250 us, hold. Every end of
* track is compared with its output's unloaded value at the operating point, where the track
* switches are open. X4 then carries its full-scale level, so cmfb4 recovers the ADC's kick with
* the loop gain that is left at full swing.
.include $ROOT/benches/lib/cells.sp
.include $ROOT/benches/lib/adc.sp
.include $ROOT/benches/lib/ctl_normal.sp
.include $ROOT/benches/lib/stimulus.sp

xdut  VDD 0 INP INN OUTP OUTN IBIAS
+ ctl0 ctl1 ctl2 ctl3 ctl4 ctl5 ctl6 ctl7 ctl8 ctl9 ctl10 ctl11 ctl12 ctl13 ctl14 ctl15 ctl16
+ ctl17 ctl18 ctl19 ctl20 ctl21 ctl22 ctl23 ctl24 ctl25 ctl26 ctl27
+ cm1 cm2 cm3 cm4 cm1 cm2 cm3 cm4 leawell_core

* ---- ADCs, 1 kS/s: reset 5 us, track 250 us, hold --------------------------------------------
vrst  rst  0 pulse({vdd} 0 5u 10n 10n 994.98u 1m)
vclk  clk  0 pulse(0 {vdd} 5.1u 10n 10n 250u 1m)
xadp  OUTP smpp clk rst VDDA 0 adc_model
xadn  OUTN smpn clk rst VDDA 0 adc_model

.save v(OUTP) v(OUTN) v(smpp) v(smpn) v(clk)

.control
alter vd dc=0.15
tran 5u 3.3m 0 20u
wrdata settle_pos.txt v(OUTP) v(OUTN) v(smpp) v(smpn) v(clk)

alter vd dc=-0.15
tran 5u 3.3m 0 20u
wrdata settle_neg.txt v(OUTP) v(OUTN) v(smpp) v(smpn) v(clk)
.endc
.end
