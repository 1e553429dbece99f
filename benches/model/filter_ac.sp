* filter_ac.sp   Whole analog path into the ADC, as the ac bench runs it
* --------------------------------------------------------------------------------------------------
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/cells/gm_unit.sp
.include $ROOT/cells/gm_input.sp
.include $ROOT/cells/cmfb.sp
.include $ROOT/cells/vcm_ref.sp
.include $ROOT/cells/bias.sp
.include $ROOT/cells/tgate.sp
.include $ROOT/cells/testbus.sp
.include $ROOT/cells/filter.sp
.include $ROOT/cells/buffer.sp
.include $ROOT/cells/leawell_core.sp
.include $ROOT/benches/lib/adc.sp
.include $ROOT/benches/lib/ctl_normal.sp
.include $ROOT/benches/lib/stimulus.sp
.include $ROOT/benches/lib/dut_track.sp

.include $ROOT/benches/lib/shunt.sp

.control
op
ac dec 40 1 10k
let out = v(smpp)-v(smpn)
wrdata filter.txt real(out) imag(out)
.endc
.end
