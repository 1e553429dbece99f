* ==================================================================================================
* cmfb.sp   Differential-difference CM feedback, current-mode output
* ==================================================================================================
*
* Two PMOS pairs compare xp and xn with vref. The node-side drains sum into the diode that sets
* cmc, so cmc is a mirror gate and its node is fast. The node itself is then the loop's one slow
* pole. Every unit on the node mirrors cmc into a steering leg of its own, and a rising node
* lowers cmc, so the units steer less current into the node.

.subckt cmfb xp xn vref cmc vbp VDD VSS

* ---- tails ---------------------------------------------------------------------------------
xta   ta vbp VDD VDD sg13_lv_pmos w=0.3u l=20u ng=1          ; 10 nA
xtb   tb vbp VDD VDD sg13_lv_pmos w=0.3u l=20u ng=1

* ---- sensing pairs -------------------------------------------------------------------------
* Wide pairs in weak inversion keep V_SG near 0.35 V at the slow corner, so the tails keep
* 0.15 V at vref + 75 mV and 0.9 V. Each pair's well sits on its own tail.
xa1   cmc xp ta ta sg13_lv_pmos w=10u l=10u ng=1
xa2   VSS vref ta ta sg13_lv_pmos w=10u l=10u ng=1
xb1   cmc xn tb tb sg13_lv_pmos w=10u l=10u ng=1
xb2   VSS vref tb tb sg13_lv_pmos w=10u l=10u ng=1

* ---- output diode --------------------------------------------------------------------------
* Two fingers of the units' 0.375u/50u mirror device, so that every steering leg copies d by a
* whole-finger ratio at every corner.
xd    cmc cmc VSS VSS sg13_lv_nmos w=0.75u l=50u ng=2        ; 10 nA at balance

.ends cmfb
