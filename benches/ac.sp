* ac.sp   Cutoff of the whole analog path into the ADC's 2 pF
* --------------------------------------------------------------------------------------------------
.include $ROOT/benches/lib/cells.sp
.include $ROOT/benches/lib/adc.sp
.include $ROOT/benches/lib/ctl_normal.sp
.include $ROOT/benches/lib/stimulus.sp

xdut  VDD 0 INP INN OUTP OUTN IBIAS
+ ctl0 ctl1 ctl2 ctl3 ctl4 ctl5 ctl6 ctl7 ctl8 ctl9 ctl10 ctl11 ctl12 ctl13 ctl14 ctl15 ctl16
+ ctl17 ctl18 ctl19 ctl20 ctl21 ctl22 ctl23 ctl24 ctl25 ctl26 ctl27
+ cm1 cm2 cm3 cm4 cm1 cm2 cm3 cm4 leawell_core

* ---- ADC sampling switches held in track -------------------------------------------------------
vclk  clk 0 {vdd}
vrst  rst 0 0
xadp  OUTP smpp clk rst VDDA 0 adc_model
xadn  OUTN smpn clk rst VDDA 0 adc_model

.control
op
ac dec 40 1 10k
let gain = db(v(smpp)-v(smpn))
meas ac g10 find gain at=10
let target = g10-3
meas ac f3db_hz when gain=target fall=1
.endc
.end
