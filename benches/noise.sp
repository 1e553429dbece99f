* noise.sp   Input-referred noise, 1 Hz to 250 Hz, from .noise
* --------------------------------------------------------------------------------------------------
* The 10 kOhm source resistors are part of the bench and add 0.3 uVrms, which is left in.
.include $ROOT/benches/lib/cells.sp
.include $ROOT/benches/lib/adc.sp
.include $ROOT/benches/lib/ctl_normal.sp
.include $ROOT/benches/lib/stimulus.sp
.include $ROOT/benches/lib/dut_track.sp

.control
op
* 1 Hz steps end the sweep at 250 Hz. A sweep by decades stops at its last point below the end,
* 223.9 Hz at 20 points a decade, and leaves the top of the band out of inoise_total.
noise v(smpp,smpn) vd lin 250 1 250
setplot noise1
wrdata noise.txt inoise_spectrum
setplot noise2
let vn_uvrms = 1e6*inoise_total
echo "vn_uvrms = $&vn_uvrms"
.endc
.end
