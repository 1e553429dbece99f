* noise.sp   Input-referred noise, 1 Hz to 250 Hz, from .noise
* --------------------------------------------------------------------------------------------------
* The 10 kOhm source resistors are part of the bench and add 0.3 uVrms, which is left in.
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
op
noise v(smpp,smpn) vd dec 20 1 250
setplot noise2
let vn_uvrms = 1e6*inoise_total
echo "vn_uvrms = $&vn_uvrms"
.endc
.end
