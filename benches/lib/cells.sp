* ==================================================================================================
* cells.sp   Every cell of the IP, for the benches
* ==================================================================================================

.include $ROOT/cells/gm_core.sp
.include $ROOT/cells/gm_unit.sp
.include $ROOT/cells/cmfb.sp
.include $ROOT/cells/vcm_ref.sp
.include $ROOT/cells/bias.sp
.include $ROOT/cells/tgate.sp
.include $ROOT/cells/testbus.sp
.include $ROOT/cells/filter.sp
.include $ROOT/cells/buffer.sp
.include $ROOT/cells/leawell_core.sp
