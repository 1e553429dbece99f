* ==================================================================================================
* powerup.sp   Supply ramp for the benches that start from 0 V
* ==================================================================================================
*
* A 1 ms ramp lets the bias lines and the legs' enables come up at the time step that the ramp
* itself sets, with no forced breakpoints. A 100 us ramp stopped with "timestep too small" at the
* IBIAS node about 36 us after its end at tt, once the step had grown to 20 us, and needed a
* breakpoint every 2 us through the first millisecond, which cost about 4600 time points.
vdd   VDD  0 pwl(0 0 1m {vdd})
