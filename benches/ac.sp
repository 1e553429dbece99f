* ac.sp   Cutoff of the whole analog path into the ADC's 2 pF
* --------------------------------------------------------------------------------------------------
.include $ROOT/benches/lib/cells.sp
.include $ROOT/benches/lib/adc.sp
.include $ROOT/benches/lib/ctl_normal.sp
.include $ROOT/benches/lib/stimulus.sp
.include $ROOT/benches/lib/dut_track.sp

* 10 pS from every node to ground, 1% of a unit's output conductance, as in the cmfb_loop deck. A
* filter whose CM loops have gone wrong otherwise stops at its operating point instead of
* reading a cutoff that misses.
.option rshunt=1e11

.control
op
ac dec 40 1 10k
let gain = db(v(smpp)-v(smpn))
meas ac g10 find gain at=10
let target = g10-3
meas ac f3db_hz when gain=target fall=1
.endc
.end
