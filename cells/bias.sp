* ==================================================================================================
* bias.sp   Mirrors from IBIAS and the units' level-shift replicas
* ==================================================================================================
*
* IBIAS sinks 10 nA PTAT out of the reference diode, so the tails and loads are PTAT and the
* weak-inversion g_mb of the units stays nearly flat over temperature. The level-shift currents
* come from replicas of the units instead, which hold the units' forward V_SB at a set value.

.subckt bias ibias vbt vbti vls vlsi vcm VDD VSS

* ---- reference -----------------------------------------------------------------------------
xref  ibias ibias VDD VDD sg13_lv_pmos w=0.3u l=20u ng=1     ; the 10 nA PMOS unit, its gate is vbp

* ---- tail bias vbt and vbti ------------------------------------------------------------------
* Every copy of vbp is a whole reference unit, and the NMOS mirror sets the tails from whole
* fingers of one device. The earlier 0.75u and 1.05u copies of the 0.3u unit gave 12% more at ss
* than at tt. U1a and U1b run 36% above the other units. Their extra G makes up the DC gain
* that the ten units' output conductance takes from the ladder (about 5 go/G at G/go near 34).
xm1   n1 ibias VDD VDD sg13_lv_pmos w=0.3u l=20u ng=1        ; one unit, 10 nA
xn1   n1 n1 VSS VSS sg13_lv_nmos w=2.25u l=40u ng=6          ; six fingers, 1.67 nA each
xn2   vbt n1 VSS VSS sg13_lv_nmos w=4.125u l=40u ng=11       ; eleven fingers, 18.3 nA
xtr   vbt vbt VDD VDD sg13_lv_pmos w=1.5u l=80u ng=1         ; tail-sized diode
xn4   vbti n1 VSS VSS sg13_lv_nmos w=5.625u l=40u ng=15      ; fifteen fingers, 25 nA
xti   vbti vbti VDD VDD sg13_lv_pmos w=1.5u l=80u ng=1       ; tail-sized diode

* ---- level-shift bias, internal units (vls) -------------------------------------------------
* A replica of one half of gm_unit (its tail, six fingers, level-shift diode and one sink finger)
* has its wells held below its common source by the stack below. Its tail splits between the
* fingers and the diode as a unit's does at that V_SB, and every unit's sink copies the diode's
* current finger for finger through vls, so every unit takes the replica's V_SB. Threshold, bulk
* coupling and mirror spread drop out. The sinks are 0.75u/150u fingers. With 1.5u/300u fingers
* the gate leakage on vls took 0.6 nA of the replica's 2.2 nA at ff 70 C and raised the units' V_SB
* 56 mV above the replica's, and 0.5u/100u fingers put the units 16 mV below it there, since a
* unit's sink sits at 0.3 V to 0.5 V of V_DS against the replica's 0.15 V to 0.2 V.
xrt   rt   vbt  VDD  VDD  sg13_lv_pmos w=1.5u l=80u ng=1     ; one tail
xrte  rs   VSS  rt   VDD  sg13_lv_pmos w=0.5u l=2u  ng=1     ; the tail enable, on
xra   VSS  vls  rs   rw   sg13_lv_pmos w=25u  l=40u ng=5     ; five fingers
xrb   VSS  vls  rs   rw   sg13_lv_pmos w=5u   l=40u ng=1     ; one finger
xrd   vls  vls  rs   rs   sg13_lv_pmos w=10u  l=40u ng=1     ; level-shift diode
xrk   vls  vls  VSS  VSS  sg13_lv_nmos w=0.75u l=150u ng=1   ; one sink finger

* ---- replica well stack ----------------------------------------------------------------------
* Two self-cascode cells hang from rs and set rw U_T ln(28) + U_T ln(25) below it, plus about a
* quarter for the chains' moderate inversion, 0.195 V at 0 C and 0.21 V at 27 C. The upper cell's
* chain takes its own diode's feed back out of rs, and the well sink takes both feeds, so the
* replica's tail current is its own. Each cell has a feed of its own from VDD, because two
* reference devices in series left 0.12 V at ss 0 C 0.9 V, and the units are 4u/8u, because with
* either change undone the icmr bench's DC sweep stopped with "timestep too small".
xw1   q1   ibias VDD  VDD sg13_lv_pmos w=0.3u l=20u ng=1     ; 10 nA into cell 1
xw2   q2   ibias VDD  VDD sg13_lv_pmos w=0.3u l=20u ng=1     ; 10 nA into cell 2

* ---- junction clamp ---------------------------------------------------------------------------
* Gate-edge source and drain junctions of 1200 um of lv PMOS, all terminals on rs and the well on
* rw, so they carry the forward current of the replica's own V_SB and no channel current. That
* current returns to the well sink and is taken from the upper cell's chain. It stays near 0.2 nA
* at 27 C, but at 70 C it rises to about 6 nA of the chain's 10 nA and shortens the upper cell,
* which holds V_SB near 0.19 V there instead of the stack's PTAT 0.24 V. The junction's saturation
* current is within 10% between process corners.
xjs   rs   rs   rs   rw  sg13_lv_pmos w=1200u l=0.13u ng=240

* cell 1, rx to rs, 27 units below a one-unit diode
xd1   q1   q1   rs   VSS sg13_lv_nmos w=4u l=8u ng=1
xq101 rs   q1   r101 VSS sg13_lv_nmos w=4u l=8u ng=1
xq102 r101 q1   r102 VSS sg13_lv_nmos w=4u l=8u ng=1
xq103 r102 q1   r103 VSS sg13_lv_nmos w=4u l=8u ng=1
xq104 r103 q1   r104 VSS sg13_lv_nmos w=4u l=8u ng=1
xq105 r104 q1   r105 VSS sg13_lv_nmos w=4u l=8u ng=1
xq106 r105 q1   r106 VSS sg13_lv_nmos w=4u l=8u ng=1
xq107 r106 q1   r107 VSS sg13_lv_nmos w=4u l=8u ng=1
xq108 r107 q1   r108 VSS sg13_lv_nmos w=4u l=8u ng=1
xq109 r108 q1   r109 VSS sg13_lv_nmos w=4u l=8u ng=1
xq110 r109 q1   r110 VSS sg13_lv_nmos w=4u l=8u ng=1
xq111 r110 q1   r111 VSS sg13_lv_nmos w=4u l=8u ng=1
xq112 r111 q1   r112 VSS sg13_lv_nmos w=4u l=8u ng=1
xq113 r112 q1   r113 VSS sg13_lv_nmos w=4u l=8u ng=1
xq114 r113 q1   r114 VSS sg13_lv_nmos w=4u l=8u ng=1
xq115 r114 q1   r115 VSS sg13_lv_nmos w=4u l=8u ng=1
xq116 r115 q1   r116 VSS sg13_lv_nmos w=4u l=8u ng=1
xq117 r116 q1   r117 VSS sg13_lv_nmos w=4u l=8u ng=1
xq118 r117 q1   r118 VSS sg13_lv_nmos w=4u l=8u ng=1
xq119 r118 q1   r119 VSS sg13_lv_nmos w=4u l=8u ng=1
xq120 r119 q1   r120 VSS sg13_lv_nmos w=4u l=8u ng=1
xq121 r120 q1   r121 VSS sg13_lv_nmos w=4u l=8u ng=1
xq122 r121 q1   r122 VSS sg13_lv_nmos w=4u l=8u ng=1
xq123 r122 q1   r123 VSS sg13_lv_nmos w=4u l=8u ng=1
xq124 r123 q1   r124 VSS sg13_lv_nmos w=4u l=8u ng=1
xq125 r124 q1   r125 VSS sg13_lv_nmos w=4u l=8u ng=1
xq126 r125 q1   r126 VSS sg13_lv_nmos w=4u l=8u ng=1
xq127 r126 q1   rx   VSS sg13_lv_nmos w=4u l=8u ng=1

* cell 2, rw to rx, 12 units below a one-unit diode, carrying both feeds
xd2   q2   q2   rx   VSS sg13_lv_nmos w=4u l=8u ng=1
xq201 rx   q2   r201 VSS sg13_lv_nmos w=4u l=8u ng=1
xq202 r201 q2   r202 VSS sg13_lv_nmos w=4u l=8u ng=1
xq203 r202 q2   r203 VSS sg13_lv_nmos w=4u l=8u ng=1
xq204 r203 q2   r204 VSS sg13_lv_nmos w=4u l=8u ng=1
xq205 r204 q2   r205 VSS sg13_lv_nmos w=4u l=8u ng=1
xq206 r205 q2   r206 VSS sg13_lv_nmos w=4u l=8u ng=1
xq207 r206 q2   r207 VSS sg13_lv_nmos w=4u l=8u ng=1
xq208 r207 q2   r208 VSS sg13_lv_nmos w=4u l=8u ng=1
xq209 r208 q2   r209 VSS sg13_lv_nmos w=4u l=8u ng=1
xq210 r209 q2   r210 VSS sg13_lv_nmos w=4u l=8u ng=1
xq211 r210 q2   r211 VSS sg13_lv_nmos w=4u l=8u ng=1
xq212 r211 q2   rw   VSS sg13_lv_nmos w=4u l=8u ng=1

* ---- well sink ------------------------------------------------------------------------------
xwf   wd   ibias VDD  VDD sg13_lv_pmos w=0.3u l=20u ng=1     ; 10 nA
xwd   wd   wd    VSS  VSS sg13_lv_nmos w=0.75u l=50u ng=2     ; two cmfb diode fingers
xws2  rw   wd    VSS  VSS sg13_lv_nmos w=1.5u l=50u ng=4     ; both feeds

* ---- level-shift bias, input units (vlsi) --------------------------------------------------
* The same replica for the folded input units, on their own tail bias, with a shallower stack for
* about 0.1 V. Their junctions carry a few pA there, so no clamp is needed.
xit   it   vbti VDD  VDD  sg13_lv_pmos w=1.5u l=80u ng=1     ; one input-unit tail
xite  is   VSS  it   VDD  sg13_lv_pmos w=0.5u l=2u  ng=1
xia   VSS  vlsi is   iw   sg13_lv_pmos w=25u  l=40u ng=5
xib   VSS  vlsi is   iw   sg13_lv_pmos w=5u   l=40u ng=1
xid   vlsi vlsi is   is   sg13_lv_pmos w=10u  l=40u ng=1
xik   vlsi vlsi VSS  VSS  sg13_lv_nmos w=1.5u l=300u ng=1    ; one of the two sink fingers
xv1   p1   ibias VDD  VDD sg13_lv_pmos w=0.3u l=20u ng=1     ; 10 nA into cell 1
xv2   p2   ibias VDD  VDD sg13_lv_pmos w=0.3u l=20u ng=1     ; 10 nA into cell 2

* cell 1, ix to is, 4 units below a one-unit diode
xe1   p1   p1   is   VSS sg13_lv_nmos w=4u l=8u ng=1
xp1a  is   p1   i1a  VSS sg13_lv_nmos w=4u l=8u ng=1
xp1b  i1a  p1   i1b  VSS sg13_lv_nmos w=4u l=8u ng=1
xp1c  i1b  p1   i1c  VSS sg13_lv_nmos w=4u l=8u ng=1
xp1d  i1c  p1   ix   VSS sg13_lv_nmos w=4u l=8u ng=1

* cell 2, iw to ix, 2 units below a one-unit diode
xe2   p2   p2   ix   VSS sg13_lv_nmos w=4u l=8u ng=1
xp2a  ix   p2   i2a  VSS sg13_lv_nmos w=4u l=8u ng=1
xp2b  i2a  p2   iw   VSS sg13_lv_nmos w=4u l=8u ng=1

xwi2  iw   wd    VSS  VSS sg13_lv_nmos w=1.5u l=50u ng=4     ; both feeds

* ---- common-mode reference vcm -------------------------------------------------------------
* A PTAT voltage near 0.39 V that follows the loads' knee over temperature, not their threshold.
xvcm  ibias vcm VDD VSS vcm_ref

* ---- wiring, estimated ---------------------------------------------------------------------
xwt   vbt VSS cap_cmim w=5u l=5u                             ; about 40 fF on each bias line
xwu   vbti VSS cap_cmim w=5u l=5u
xws   vls VSS cap_cmim w=5u l=5u
xwi   vlsi VSS cap_cmim w=5u l=5u

.ends bias
