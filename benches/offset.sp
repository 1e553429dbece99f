* offset.sp   Input-referred offset of one mismatch sample
* --------------------------------------------------------------------------------------------------
.include $ROOT/benches/lib/cells.sp
.include $ROOT/benches/lib/adc.sp
.include $ROOT/benches/lib/ctl_normal.sp
.include $ROOT/benches/lib/stimulus.sp
.include $ROOT/benches/lib/dut_track.sp

.control
dc vd -10m 10m 5m
let vout = v(OUTP)-v(OUTN)
wrdata offset.txt vout
.endc
.end
