* states.sp   Well current of the disabled units in every test state
* --------------------------------------------------------------------------------------------------
* Each test state, Z and U1a to U9, is one operating point, walked as the stability bench walks it.
* The deck lists itself and reads PSP's bulk terminal current (ibe) of every PMOS under an instance
* of gm_core whose well is not on VDD, so it finds the input fingers of a drawn or an extracted core
* alike. The measurement sums them on each input net of every unit whose enable is low, which is
* the current that the unit's wells draw from the node (state_leak_pa), and gives the largest single
* device (finger_leak_pa), which is one finger in the extracted core and five in the schematic.
*
* The 10 pS node shunt is needed for the operating points, but it would flow through an ammeter in
* series with a unit's input, about 10 pA at mid-supply because the net's cap_cmim adds a node of
* its own. The device currents do not see it.
.include $ROOT/benches/lib/cells.sp
.include $ROOT/benches/lib/adc.sp
.include $ROOT/benches/lib/ctl_state.sp
.include $ROOT/benches/lib/stimulus.sp
.include $ROOT/benches/lib/dut_track.sp

.include $ROOT/benches/lib/shunt.sp

.control
set width=20000
listing l > states_logical.txt
listing e > states_expanded.txt
shell python3 $ROOT/benches/measure.py fingers states_logical.txt states_expanded.txt states_fingers states_columns.txt --cell gm_core --supply vdd
if $shellstatus > 0
  echo Error: the finger probes were not written
  quit 1
end

* ---- every test state ----------------------------------------------------------------------------
set appendwrite
foreach state 1 2 3 4 5 6 7 8 9 10 11
  alterparam state = $state
  reset
  op
  let index = $state
  states_fingers
  wrdata states.txt index v(ctl0) v(ctl1) v(ctl2) v(ctl3) v(ctl4) v(ctl5) v(ctl6) v(ctl7) v(ctl8) v(ctl9) $fingers
end
.endc
.end
