* thd.sp   THD at 300 mVpp differential and 50 Hz
* --------------------------------------------------------------------------------------------------
* Three periods settle the filter and the CM loops, and the last two are analysed.
.include $ROOT/benches/lib/cells.sp
.include $ROOT/benches/lib/adc.sp
.include $ROOT/benches/lib/ctl_normal.sp
.include $ROOT/benches/lib/stimulus.sp

xdut  VDD 0 INP INN OUTP OUTN IBIAS
+ ctl0 ctl1 ctl2 ctl3 ctl4 ctl5 ctl6 ctl7 ctl8 ctl9 ctl10 ctl11 ctl12 ctl13 ctl14 ctl15 ctl16
+ ctl17 ctl18 ctl19 ctl20 ctl21 ctl22 ctl23 ctl24 ctl25 ctl26 ctl27
+ cm1 cm2 cm3 cm4 cm1 cm2 cm3 cm4 leawell_core

vclk  clk 0 {vdd}
vrst  rst 0 0
xadp  OUTP smpp clk rst VDDA 0 adc_model
xadn  OUTN smpn clk rst VDDA 0 adc_model

.control
alter @vd[sin] = [ 0 0.15 50 ]
tran 20u 100m 0 20u
let vout = v(smpp)-v(smpn)
wrdata thd.txt vout
.endc
.end
