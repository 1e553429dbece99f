* ==================================================================================================
* powerup.sp   Supply ramp and bias reference for the benches that start from 0 V
* ==================================================================================================
*
* VDD ramps in 100 us. The gm_input units' kt node floats while their tail copy is off, and the
* falling vbti pumps it to about -1.8 V. It snaps back about 36 us after the ramp, when the copy
* turns on, and Newton fails there on steps of a few microseconds. The bench-only source below puts
* a breakpoint every 1 us from 100 us to 300 us, which carried ten of ten test-mode samples through
* the snap. With a 1 ms ramp and no breakpoints, one to three of ten stopped with "timestep too
* small" at the IBIAS node, and a 2 us grid did not help. A grid through the whole first
* millisecond costs 4600 time points.
vdd   VDD    0 pwl(0 0 100u {vdd})
vstep step   0 pulse(0 1 100u 1u 1u 1u 4u 50)
rstep step   0 1meg

* IBIAS sinks 10 nA PTAT, scaled down below half the supply. The last factor is the compliance of
* the reference's output sink in weak inversion, 1 - exp(-V/U_T), which is 1 to within 1e-9 in
* operation. Without it the ideal sink pulls IBIAS below VSS while the reference diode cannot yet
* carry the current (-0.19 V at tt during a 1 ms ramp).
bib   IBIAS  0 i=10n*(temper+273.15)/300.15*(v(VDD)>0.5*{vdd} ? 1 : v(VDD)/(0.5*{vdd}))
+ *(1-exp(-max(v(IBIAS), -0.1)/(8.617e-5*(temper+273.15))))
