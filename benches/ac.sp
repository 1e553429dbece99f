* ac.sp   Cutoff of the whole analog path into the ADC's 2 pF
* --------------------------------------------------------------------------------------------------
.include $ROOT/benches/lib/cells.sp
.include $ROOT/benches/lib/adc.sp
.include $ROOT/benches/lib/ctl_normal.sp
.include $ROOT/benches/lib/stimulus.sp
.include $ROOT/benches/lib/dut_track.sp

.include $ROOT/benches/lib/shunt.sp

.control
op
ac dec 40 1 10k
let gain = db(v(smpp)-v(smpn))
wrdata ac.txt gain
meas ac g10 find gain at=10
let target = g10-3
meas ac f3db_hz when gain=target fall=1
.endc
.end
