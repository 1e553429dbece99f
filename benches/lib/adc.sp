* ==================================================================================================
* adc.sp   Sampling front end of the following ADC
* ==================================================================================================
* Example drive at 1 kS/s with 10 ns edges (reset 5 us, track 250 us, hold to the end of the period):
*   vrst  rst  0  PULSE({vdd} 0 5u    10n 10n 994.98u 1m)
*   vclk  clk  0  PULSE(0 {vdd} 5.1u  10n 10n 250u    1m)
* Reset starts high so that the operating point sees smp tied to VSS, because a floating smp with
* both switches open stops the slow-corner operating point from converging. The 90 ns gap keeps the
* two switches from conducting at once.

.subckt adc_model in smp clk rst VDD VSS

* Clock inverter
xmip  clk_b  clk  VDD  VDD  sg13_lv_pmos  w=0.3u   l=0.13u  ng=1
xmin  clk_b  clk  VSS  VSS  sg13_lv_nmos  w=0.15u  l=0.13u  ng=1

* Track switch
xmtn  in  clk    smp  VSS  sg13_lv_nmos  w=1u  l=0.13u  ng=1
xmtp  in  clk_b  smp  VDD  sg13_lv_pmos  w=1u  l=0.13u  ng=1

* Sampling capacitor and reset
xcs   smp  VSS  cap_cmim      w=36.5u  l=36.5u
xmrs  smp  rst  VSS  VSS  sg13_lv_nmos  w=1u  l=0.13u  ng=1

.ends adc_model
