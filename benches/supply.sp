* supply.sp   Supply current of the IP, averaged over a transient
* --------------------------------------------------------------------------------------------------
* VDD feeds the IP alone, so its current holds the IBIAS reference too, which the PTAT source pulls
* out of the IP's reference diode. The ADC switches run from their own VDDA.
.include $ROOT/benches/lib/cells.sp
.include $ROOT/benches/lib/adc.sp
.include $ROOT/benches/lib/ctl_normal.sp
.include $ROOT/benches/lib/stimulus.sp
.include $ROOT/benches/lib/dut_track.sp

.control
tran 20u 4m
meas tran idd avg i(vdd) from=2m to=4m
let idd_ua = -1e6*idd
echo "idd_ua = $&idd_ua"
.endc
.end
