* ==================================================================================================
* bias.sp   Simple mirrors from the PTAT reference at IBIAS
* ==================================================================================================
*
* IBIAS sinks 10 nA PTAT out of the reference diode, so every current below is PTAT and the
* weak-inversion g_mb of the units stays nearly flat over temperature. All mirrors are simple
* ones. Each output is a gate voltage for devices of exactly the reference's W/L family.

.subckt bias ibias vbt vbti vls vlsi vcm VDD VSS

* ---- reference -----------------------------------------------------------------------------
xref  ibias ibias VDD VDD sg13_lv_pmos w=0.3u l=20u ng=1     ; the 10 nA PMOS unit, its gate is vbp

* ---- tail bias vbt -------------------------------------------------------------------------
xm1   n1 ibias VDD VDD sg13_lv_pmos w=0.75u l=20u ng=1       ; 25 nA
xn1   n1 n1 VSS VSS sg13_lv_nmos w=0.375u l=40u ng=1         ; 25 nA NMOS diode
xn2   vbt n1 VSS VSS sg13_lv_nmos w=0.375u l=40u ng=1        ; copies it
xtr   vbt vbt VDD VDD sg13_lv_pmos w=1.5u l=80u ng=1         ; tail-sized diode, 25 nA

* ---- input-unit tail bias vbti ----------------------------------------------------------------
* U1a and U1b run 20% above the other units. Their extra G makes up the DC gain that the ten
* units' output conductance takes from the ladder (about 5 go/G at G/go near 34).
xm6   n2 ibias VDD VDD sg13_lv_pmos w=1.05u l=20u ng=1       ; 35 nA
xn3   n2 n2 VSS VSS sg13_lv_nmos w=0.525u l=40u ng=1
xn4   vbti n2 VSS VSS sg13_lv_nmos w=0.525u l=40u ng=1
xti   vbti vbti VDD VDD sg13_lv_pmos w=1.5u l=80u ng=1       ; tail-sized diode, 30 nA

* ---- level-shift bias, internal units (vls) and input units (vlsi) ------------------------
* Copies of the tails through series devices were tried here and held V_SB better, but the fold's
* loss at ff 70 C then left the filter 2 dB low there. These plain copies from IBIAS give the
* input units more V_SB at the fast corner, which makes up that loss.
xm3   vls ibias VDD VDD sg13_lv_pmos w=0.15u l=28u ng=1      ; 3.6 nA
xsr   vls vls VSS VSS sg13_lv_nmos w=1.5u l=300u ng=1
xm4   vlsi ibias VDD VDD sg13_lv_pmos w=0.27u l=20u ng=1     ; 9 nA
xsi   vlsi vlsi VSS VSS sg13_lv_nmos w=1.5u l=300u ng=1

* ---- common-mode reference vcm -------------------------------------------------------------
* A PTAT voltage near 0.39 V that follows the loads' knee over temperature, not their threshold.
xvcm  ibias vcm VDD VSS vcm_ref

* ---- wiring, estimated ---------------------------------------------------------------------
xwt   vbt VSS cap_cmim w=5u l=5u                             ; about 40 fF on each bias line
xwu   vbti VSS cap_cmim w=5u l=5u
xws   vls VSS cap_cmim w=5u l=5u
xwi   vlsi VSS cap_cmim w=5u l=5u

.ends bias
