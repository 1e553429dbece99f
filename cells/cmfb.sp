* ==================================================================================================
* cmfb.sp   Differential-difference CM feedback, current-mode output
* ==================================================================================================
*
* Two PMOS pairs compare xp and xn with vref. The reference-side drains sum into the diode that
* sets cmc, so cmc is a mirror gate and its node is fast. The node itself is then the loop's one
* slow pole. The diode is 5 times a 2 nA steering device, so every unit on the node steers 2 nA
* at balance whatever the fan-out, and up to 4 nA when the pairs are fully steered.

.subckt cmfb xp xn vref cmc vbp VDD VSS

* ---- tails ---------------------------------------------------------------------------------
xta   ta vbp VDD VDD sg13_lv_pmos w=0.3u l=20u ng=1          ; 10 nA
xtb   tb vbp VDD VDD sg13_lv_pmos w=0.3u l=20u ng=1

* ---- sensing pairs -------------------------------------------------------------------------
* Wide pairs in weak inversion keep V_SG near 0.35 V at the slow corner, so the tails keep
* 0.15 V at vref + 75 mV and 0.9 V. Each pair's well sits on its own tail.
xa1   VSS xp ta ta sg13_lv_pmos w=10u l=10u ng=1
xa2   cmc vref ta ta sg13_lv_pmos w=10u l=10u ng=1
xb1   VSS xn tb tb sg13_lv_pmos w=10u l=10u ng=1
xb2   cmc vref tb tb sg13_lv_pmos w=10u l=10u ng=1

* ---- output diode ------------------------------------------------------------------------
xd    cmc cmc VSS VSS sg13_lv_nmos w=0.75u l=150u ng=1       ; 10 nA, 5x a 2 nA steering device

.ends cmfb
