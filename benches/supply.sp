* supply.sp   Supply current of the IP, averaged over a transient
* --------------------------------------------------------------------------------------------------
* VDD feeds the IP alone, so its current holds the IBIAS reference too, which the PTAT source pulls
* out of the IP's reference diode. The ADC switches run from their own VDDA.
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
tran 20u 4m
meas tran idd avg i(vdd) from=2m to=4m
let idd_ua = -1e6*idd
echo "idd_ua = $&idd_ua"
.endc
.end
