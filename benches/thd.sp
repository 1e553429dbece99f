* thd.sp   THD at 300 mVpp differential and 50 Hz
* --------------------------------------------------------------------------------------------------
* Three periods settle the filter and the CM loops, and the last two are analysed.
.include $ROOT/benches/lib/cells.sp
.include $ROOT/benches/lib/adc.sp
.include $ROOT/benches/lib/ctl_normal.sp
.include $ROOT/benches/lib/stimulus.sp
.include $ROOT/benches/lib/dut_track.sp

.control
alter @vd[sin] = [ 0 0.15 50 ]
tran 20u 100m 0 20u
let vout = v(smpp)-v(smpn)
wrdata thd.txt vout
.endc
.end
