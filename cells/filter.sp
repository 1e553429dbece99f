* ==================================================================================================
* filter.sp   Fourth-order leapfrog ladder of ten gm units
* ==================================================================================================
*
* Leapfrog of the doubly terminated Butterworth ladder with C = 20.3 pF per unit of G/wc, sized for
* the measured G of the units at the typical corner and trimmed for the parasitics of the nodes. A "-" unit is wired with its inputs crossed.
* c0..c9 enable U1a, U1b, U2..U9; c10..c16 close the feedback of U1, U3..U8; c17 closes insw.
* Each node's CM loop leaves through cmo1..cmo4 and returns through cmi1..cmi4. The IP ties each
* pair together, and the stability bench breaks them there.

.subckt filter inp inn x1p x1n x2p x2n x3p x3n x4p x4n
+ c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 c16 c17
+ cmo1 cmo2 cmo3 cmo4 cmi1 cmi2 cmi3 cmi4
+ vbp vbt vbti vls vlsi vcm VDD VSS

* ---- input switch --------------------------------------------------------------------------
xinp  inp u1p c17 VDD VSS tgate
xinn  inn u1n c17 VDD VSS tgate

* ---- units ---------------------------------------------------------------------------------
*     inp  inn  outp outn cmc  en  en_b vbt  vls  vcm
xu1a  u1p  u1n  x1p  x1n  cmi1 c0  e0   vbti vlsi vcm  VDD VSS gm_input   ; +2G Vin into X1, with U1b
xu1b  u1p  u1n  x1p  x1n  cmi1 c1  e1   vbti vlsi vcm  VDD VSS gm_input
xu2   x1n  x1p  x1p  x1n  cmi1 c2  e2   vbt  vls  vcm  VDD VSS gm_unit   ; -G X1, source termination
xu3   x2n  x2p  x1p  x1n  cmi1 c3  e3   vbt  vls  vcm  VDD VSS gm_unit   ; -G X2 into X1
xu4   x1p  x1n  x2p  x2n  cmi2 c4  e4   vbt  vls  vcm  VDD VSS gm_unit   ; +G X1 into X2
xu5   x3n  x3p  x2p  x2n  cmi2 c5  e5   vbt  vls  vcm  VDD VSS gm_unit   ; -G X3 into X2
xu6   x2p  x2n  x3p  x3n  cmi3 c6  e6   vbt  vls  vcm  VDD VSS gm_unit   ; +G X2 into X3
xu7   x4n  x4p  x3p  x3n  cmi3 c7  e7   vbt  vls  vcm  VDD VSS gm_unit   ; -G X4 into X3
xu8   x3p  x3n  x4p  x4n  cmi4 c8  e8   vbt  vls  vcm  VDD VSS gm_unit   ; +G X3 into X4
xu9   x4n  x4p  x4p  x4n  cmi4 c9  e9   vbt  vls  vcm  VDD VSS gm_unit   ; -G X4, load termination

* ---- enable inverters ------------------------------------------------------------------------
xi0p  e0 c0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
xi0n  e0 c0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xi1p  e1 c1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
xi1n  e1 c1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xi2p  e2 c2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
xi2n  e2 c2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xi3p  e3 c3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
xi3n  e3 c3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xi4p  e4 c4 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
xi4n  e4 c4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xi5p  e5 c5 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
xi5n  e5 c5 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xi6p  e6 c6 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
xi6n  e6 c6 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xi7p  e7 c7 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
xi7n  e7 c7 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xi8p  e8 c8 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
xi8n  e8 c8 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xi9p  e9 c9 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
xi9n  e9 c9 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1

* ---- test feedback, unit outputs to their opposite inputs -------------------------------------
xf1p  x1p  u1n  c10 VDD VSS tgate
xf1n  x1n  u1p  c10 VDD VSS tgate
xf3p  x1p  x2p  c11 VDD VSS tgate
xf3n  x1n  x2n  c11 VDD VSS tgate
xf4p  x2p  x1n  c12 VDD VSS tgate
xf4n  x2n  x1p  c12 VDD VSS tgate
xf5p  x2p  x3p  c13 VDD VSS tgate
xf5n  x2n  x3n  c13 VDD VSS tgate
xf6p  x3p  x2n  c14 VDD VSS tgate
xf6n  x3n  x2p  c14 VDD VSS tgate
xf7p  x3p  x4p  c15 VDD VSS tgate
xf7n  x3n  x4n  c15 VDD VSS tgate
xf8p  x4p  x3n  c16 VDD VSS tgate
xf8n  x4n  x3p  c16 VDD VSS tgate

* ---- common-mode feedback, one per node ------------------------------------------------------
xcm1  x1p x1n vcm cmo1 vbp VDD VSS cmfb
xcm2  x2p x2n vcm cmo2 vbp VDD VSS cmfb
xcm3  x3p x3n vcm cmo3 vbp VDD VSS cmfb
xcm4  x4p x4n vcm cmo4 vbp VDD VSS cmfb

* ---- node capacitors, anti-parallel MIM halves -----------------------------------------------
* C1 = C4 = 14.1 pF and C2 = C3 = 34.2 pF, each as two halves with the bottom plate on opposite
* nodes so that both sides see the same parasitic. Each node's grounded CM capacitance counts
* as half its value across the node, so the floating parts are about 10.9, 32.0, 32.0 and
* 11.8 pF. They are trimmed on the ac bench to centre the cutoff between its lowest point, ff
* with wcs passives at 0 C and 0.9 V, and its highest, ss with bcs passives at 70 C and 1.1 V.
xc1a  x1p x1n cap_cmim w=60.3u  l=60.3u
xc1b  x1n x1p cap_cmim w=60.3u  l=60.3u
xc2a  x2p x2n cap_cmim w=103.2u l=103.2u
xc2b  x2n x2p cap_cmim w=103.2u l=103.2u
xc3a  x3p x3n cap_cmim w=103.2u l=103.2u
xc3b  x3n x3p cap_cmim w=103.2u l=103.2u
xc4a  x4p x4n cap_cmim w=62.9u  l=62.9u
xc4b  x4n x4p cap_cmim w=62.9u  l=62.9u

* ---- CM capacitance ---------------------------------------------------------------------------
* The node is the CM loop's dominant pole, and each unit's steering diode is its second. X1
* carries four units' steering, so it gets 5 pF a side, X4 3 pF and X2 and X3 0.5 pF, which puts
* every loop's unity-gain frequency well below the steering diodes' poles. X4 also takes the kick
* of the ADC's reset capacitors through the buffers' input pairs. With 1 pF a side that kick held
* OUTP 0.2% off at 250 us at the fast corner.
xg1p  x1p VSS cap_cmim w=57.7u l=57.7u
xg1n  x1n VSS cap_cmim w=57.7u l=57.7u
xg2p  x2p VSS cap_cmim w=18.3u l=18.3u
xg2n  x2n VSS cap_cmim w=18.3u l=18.3u
xg3p  x3p VSS cap_cmim w=18.3u l=18.3u
xg3n  x3n VSS cap_cmim w=18.3u l=18.3u
xg4p  x4p VSS cap_cmim w=44.7u l=44.7u
xg4n  x4n VSS cap_cmim w=44.7u l=44.7u

* ---- bottom plate and wiring, estimated ------------------------------------------------------
* Bottom plate about 1% of each half, plus 50 fF of wiring a side. The kit's cap_cmim has no
* bottom plate, so these stand in until the layout is extracted.
xp1p  x1p VSS cap_cmim w=9.8u  l=9.8u     ; 100 fF plate + 50 fF wiring
xp1n  x1n VSS cap_cmim w=9.8u  l=9.8u
xp2p  x2p VSS cap_cmim w=13.9u l=13.9u    ; 240 fF plate + 50 fF wiring
xp2n  x2n VSS cap_cmim w=13.9u l=13.9u
xp3p  x3p VSS cap_cmim w=13.9u l=13.9u
xp3n  x3n VSS cap_cmim w=13.9u l=13.9u
xp4p  x4p VSS cap_cmim w=9.8u  l=9.8u
xp4n  x4n VSS cap_cmim w=9.8u  l=9.8u

.ends filter
