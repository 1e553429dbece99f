* ==================================================================================================
* bias.sp   Simple mirrors from the PTAT reference at IBIAS
* ==================================================================================================
*
* IBIAS sinks 10 nA PTAT out of the reference diode, so every current below is PTAT and the
* weak-inversion g_mb of the units stays nearly flat over temperature. All mirrors are simple
* ones. Each output is a gate voltage for devices of exactly the reference's W/L family.

.subckt bias ibias vbt vbti vbl vbli vls vlsi vcm VDD VSS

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
xm6   n2 ibias VDD VDD sg13_lv_pmos w=0.9u l=20u ng=1        ; 30 nA
xn3   n2 n2 VSS VSS sg13_lv_nmos w=0.45u l=40u ng=1
xn4   vbti n2 VSS VSS sg13_lv_nmos w=0.45u l=40u ng=1
xti   vbti vbti VDD VDD sg13_lv_pmos w=1.5u l=80u ng=1       ; tail-sized diode, 30 nA

* ---- load bias vbl and vbli ----------------------------------------------------------------
* Each load diode is fed by a copy of its units' tail, so the loads follow the pair current through
* process and temperature and cmfb only trims mismatch. A unit's pair carries its tail less half the
* level-shift current (23.2 nA, 27 nA in the input units), of which the main load takes all but the
* 2 nA that cmc steers. The diodes are widened by tail over main-load current.
xtc   vbl vbt VDD VDD sg13_lv_pmos w=1.5u l=80u ng=1         ; 25 nA tail copy
xlr   vbl vbl VSS VSS sg13_lv_nmos w=1.77u l=300u ng=1       ; 25/21.2 of a 1.5u load
xtd   vbli vbti VDD VDD sg13_lv_pmos w=1.5u l=80u ng=1       ; 30 nA input-tail copy
xli   vbli vbli VSS VSS sg13_lv_nmos w=1.8u l=300u ng=1      ; 30/25 of a 1.5u load

* ---- level-shift bias, internal units (vls) and input units (vlsi) ------------------------
xm3   vls ibias VDD VDD sg13_lv_pmos w=0.15u l=28u ng=1      ; 3.6 nA
xsr   vls vls VSS VSS sg13_lv_nmos w=1.5u l=300u ng=1
xm4   vlsi ibias VDD VDD sg13_lv_pmos w=0.18u l=20u ng=1     ; 6 nA
xsi   vlsi vlsi VSS VSS sg13_lv_nmos w=1.5u l=300u ng=1

* ---- common-mode reference vcm -------------------------------------------------------------
* An NMOS diode tracks the loads' threshold, so the nodes keep the Vds their sinks need at
* every corner. It sits near 0.3 V at the typical corner.
xm5   vcm ibias VDD VDD sg13_lv_pmos w=0.3u l=20u ng=1       ; 10 nA
xcr   vcm vcm VSS VSS sg13_lv_nmos w=0.15u l=60u ng=1
xcf   vcm VSS cap_cmim w=10u l=10u                           ; 150 fF against switching kicks

* ---- wiring, estimated ---------------------------------------------------------------------
xwt   vbt VSS cap_cmim w=5u l=5u                             ; about 40 fF on each bias line
xwu   vbti VSS cap_cmim w=5u l=5u
xwl   vbl VSS cap_cmim w=5u l=5u
xwm   vbli VSS cap_cmim w=5u l=5u
xws   vls VSS cap_cmim w=5u l=5u
xwi   vlsi VSS cap_cmim w=5u l=5u

.ends bias
