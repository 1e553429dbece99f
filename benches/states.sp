* states.sp   Well current of the disabled units in every test state
* --------------------------------------------------------------------------------------------------
* A unit's wells are its inp and inn ports, so the DC current in the ammeters of the filter copy in
* cells_wells.sp is the wells' current, for a drawn or an extracted core alike. Each test state, Z
* and U1a to U9, is one operating point, walked as the stability bench walks it. The measurement
* takes the largest current of any unit whose enable is low.
.include $ROOT/benches/lib/cells_wells.sp
.include $ROOT/benches/lib/adc.sp
.include $ROOT/benches/lib/ctl_state.sp
.include $ROOT/benches/lib/stimulus.sp
.include $ROOT/benches/lib/dut_track.sp

.include $ROOT/benches/lib/shunt.sp

.control
set appendwrite
foreach state 1 2 3 4 5 6 7 8 9 10 11
  alterparam state = $state
  reset
  op
  let index = $state
  wrdata states.txt index v(ctl0) v(ctl1) v(ctl2) v(ctl3) v(ctl4) v(ctl5) v(ctl6) v(ctl7) v(ctl8) v(ctl9) i(v.xdut.xfilt.vw_u1a_p) i(v.xdut.xfilt.vw_u1a_n) i(v.xdut.xfilt.vw_u1b_p) i(v.xdut.xfilt.vw_u1b_n) i(v.xdut.xfilt.vw_u2_p) i(v.xdut.xfilt.vw_u2_n) i(v.xdut.xfilt.vw_u3_p) i(v.xdut.xfilt.vw_u3_n) i(v.xdut.xfilt.vw_u4_p) i(v.xdut.xfilt.vw_u4_n) i(v.xdut.xfilt.vw_u5_p) i(v.xdut.xfilt.vw_u5_n) i(v.xdut.xfilt.vw_u6_p) i(v.xdut.xfilt.vw_u6_n) i(v.xdut.xfilt.vw_u7_p) i(v.xdut.xfilt.vw_u7_n) i(v.xdut.xfilt.vw_u8_p) i(v.xdut.xfilt.vw_u8_n) i(v.xdut.xfilt.vw_u9_p) i(v.xdut.xfilt.vw_u9_n)
end
.endc
.end
