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

* ---- level-shift bias, input units (vlsi) --------------------------------------------------
xm4   vlsi ibias VDD VDD sg13_lv_pmos w=0.27u l=20u ng=1     ; 9 nA
xsi   vlsi vlsi VSS VSS sg13_lv_nmos w=1.5u l=300u ng=1

* ---- level-shift bias, internal units (vls) -------------------------------------------------
* A replica of one half of gm_unit (its tail, six fingers, level-shift diode and sink) has its
* wells held a fixed PTAT voltage below its common source by the stack below. Its tail splits
* between the fingers and the diode as a unit's does at that V_SB, so the diode current, copied
* one to one into every unit's sink through vls, gives every unit the same V_SB. Threshold, bulk
* coupling and mirror spread then drop out, and only the stack's U_T ln(ratio) remains.
xrt   rt   vbt  VDD  VDD  sg13_lv_pmos w=1.5u l=80u ng=1     ; one tail
xrte  rs   VSS  rt   VDD  sg13_lv_pmos w=0.5u l=2u  ng=1     ; the tail enable, on
xra   VSS  vls  rs   rw   sg13_lv_pmos w=25u  l=40u ng=5     ; five fingers
xrb   VSS  vls  rs   rw   sg13_lv_pmos w=5u   l=40u ng=1     ; one finger
xrd   vls  vls  rs   rs   sg13_lv_pmos w=10u  l=40u ng=1     ; level-shift diode
xrk   vls  vls  VSS  VSS  sg13_lv_nmos w=0.75u l=300u ng=1   ; one sink finger

* ---- replica well stack ----------------------------------------------------------------------
* Two self-cascode cells hang from rs, so rw sits U_T ln(25) + U_T ln(25) below it, about 0.166 V
* at 27 C and 0.19 V at 70 C. The upper cell's chain takes exactly its own diode's feed from rs,
* and the well sink takes both feeds, so rs keeps the tail current alone.
xw1a  w1   ibias VDD  VDD sg13_lv_pmos w=0.3u l=20u ng=1     ; 5 nA into cell 1
xw1b  q1   ibias w1   VDD sg13_lv_pmos w=0.3u l=20u ng=1
xw2a  w2   ibias VDD  VDD sg13_lv_pmos w=0.3u l=20u ng=1     ; 5 nA into cell 2
xw2b  q2   ibias w2   VDD sg13_lv_pmos w=0.3u l=20u ng=1

* cell 1, rx to rs, 18 units below a one-unit diode
xd1   q1   q1   rs   VSS sg13_lv_nmos w=4u l=4u ng=1
xq1a  rs   q1   r1a  VSS sg13_lv_nmos w=4u l=4u ng=1
xq1b  r1a  q1   r1b  VSS sg13_lv_nmos w=4u l=4u ng=1
xq1c  r1b  q1   r1c  VSS sg13_lv_nmos w=4u l=4u ng=1
xq1d  r1c  q1   r1d  VSS sg13_lv_nmos w=4u l=4u ng=1
xq1e  r1d  q1   r1e  VSS sg13_lv_nmos w=4u l=4u ng=1
xq1f  r1e  q1   r1f  VSS sg13_lv_nmos w=4u l=4u ng=1
xq1g  r1f  q1   r1g  VSS sg13_lv_nmos w=4u l=4u ng=1
xq1h  r1g  q1   r1h  VSS sg13_lv_nmos w=4u l=4u ng=1
xq1i  r1h  q1   r1i  VSS sg13_lv_nmos w=4u l=4u ng=1
xq1j  r1i  q1   r1j  VSS sg13_lv_nmos w=4u l=4u ng=1
xq1k  r1j  q1   r1k  VSS sg13_lv_nmos w=4u l=4u ng=1
xq1l  r1k  q1   r1l  VSS sg13_lv_nmos w=4u l=4u ng=1
xq1m  r1l  q1   r1m  VSS sg13_lv_nmos w=4u l=4u ng=1
xq1n  r1m  q1   r1n  VSS sg13_lv_nmos w=4u l=4u ng=1
xq1o  r1n  q1   r1o  VSS sg13_lv_nmos w=4u l=4u ng=1
xq1p  r1o  q1   r1p  VSS sg13_lv_nmos w=4u l=4u ng=1
xq1q  r1p  q1   r1q  VSS sg13_lv_nmos w=4u l=4u ng=1
xq1r  r1q  q1   rx   VSS sg13_lv_nmos w=4u l=4u ng=1

* cell 2, rw to rx, 9 units below a one-unit diode, carrying both feeds
xd2   q2   q2   rx   VSS sg13_lv_nmos w=4u l=4u ng=1
xq2a  rx   q2   r2a  VSS sg13_lv_nmos w=4u l=4u ng=1
xq2b  r2a  q2   r2b  VSS sg13_lv_nmos w=4u l=4u ng=1
xq2c  r2b  q2   r2c  VSS sg13_lv_nmos w=4u l=4u ng=1
xq2d  r2c  q2   r2d  VSS sg13_lv_nmos w=4u l=4u ng=1
xq2e  r2d  q2   r2e  VSS sg13_lv_nmos w=4u l=4u ng=1
xq2f  r2e  q2   r2f  VSS sg13_lv_nmos w=4u l=4u ng=1
xq2g  r2f  q2   r2g  VSS sg13_lv_nmos w=4u l=4u ng=1
xq2h  r2g  q2   r2h  VSS sg13_lv_nmos w=4u l=4u ng=1
xq2i  r2h  q2   rw   VSS sg13_lv_nmos w=4u l=4u ng=1

* well sink, two cmfb diode fingers at 10 nA
xwf   wd   ibias VDD  VDD sg13_lv_pmos w=0.3u l=20u ng=1     ; 10 nA
xwd   wd   wd    VSS  VSS sg13_lv_nmos w=0.75u l=50u ng=2
xws2  rw   wd    VSS  VSS sg13_lv_nmos w=0.75u l=50u ng=2    ; both feeds

* ---- common-mode reference vcm -------------------------------------------------------------
* A PTAT voltage near 0.39 V that follows the loads' knee over temperature, not their threshold.
xvcm  ibias vcm VDD VSS vcm_ref

* ---- wiring, estimated ---------------------------------------------------------------------
xwt   vbt VSS cap_cmim w=5u l=5u                             ; about 40 fF on each bias line
xwu   vbti VSS cap_cmim w=5u l=5u
xws   vls VSS cap_cmim w=5u l=5u
xwi   vlsi VSS cap_cmim w=5u l=5u

.ends bias
