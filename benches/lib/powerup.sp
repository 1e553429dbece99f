* ==================================================================================================
* powerup.sp   Time-step breaks through the supply ramp
* ==================================================================================================
*
* A bench-only source whose corners every 2 us through the first millisecond keep the time step
* small during power-up. With 20 us steps the transient stopped with "timestep too small" 35 us
* to 50 us after the ramp, when the legs' enables switch on.
vstep step 0 pulse(0 1 0 1u 1u 1u 4u 250)
rstep step 0 1meg
