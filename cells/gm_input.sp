* ==================================================================================================
* gm_input.sp   Folded input unit with the shared core
* ==================================================================================================
*
* The input units take the pins on their wells, so their common source spans 0.25 V + V_SB to
* VDD - 0.25 V + V_SB. The pair's V_SD at the bottom and the tail's at the top add up to
* 0.5 V - V_drain, which direct drains at the node CM cannot share out. The drains therefore fold
* into NMOS sinks near 0.2 V, and NMOS cascodes carry the difference up to X1, where PMOS sources
* balance it. The unit runs at a smaller V_SB than the others (about 0.1 V) to leave its tails room
* at the top of the range.
*
* Every bias gate of the fold comes from a leg of the unit's own, cut on the PMOS side by en_b.
* In a disabled unit the legs' diodes then pull the sink and cascode gates to VSS, and the core
* parks on its own wells, so the vcm port is left unconnected inside.

.subckt gm_input inp inn outp outn cmc en en_b vbt vls vcm VDD VSS

xcore inp inn s1 s2 fp fn g VDD VSS gm_core              ; fp carries +G(inp-inn)

* ---- n-well to substrate, estimated ------------------------------------------------------------
* The core's extraction holds no well junction, so its two n-wells on each input (1747 um^2 and
* 520 um of edge a net, about 0.37 pF at zero bias from the kit's NWell junction data) stay here
* as an estimate, placed as a cap_cmim.
xcwp  inp VSS cap_cmim w=15.7u l=15.7u
xcwn  inn VSS cap_cmim w=15.7u l=15.7u

* ---- tails ---------------------------------------------------------------------------------
xt1   t1 vbt VDD VDD sg13_lv_pmos w=1.5u l=80u ng=1    ; 24 nA from vbti
xt2   t2 vbt VDD VDD sg13_lv_pmos w=1.5u l=80u ng=1
xte1  s1 en_b t1 VDD sg13_lv_pmos w=0.5u l=2u ng=1
xte2  s2 en_b t2 VDD sg13_lv_pmos w=0.5u l=2u ng=1

* ---- gate level shift ----------------------------------------------------------------------
* The bias cell's replica sets the diodes' current for about 0.1 V of forward V_SB at mid-range.
* Toward the ends of the input range the shift sink and the tails lose headroom, so V_SB moves by
* about 35 mV (tt) to 65 mV (ss 0 C) over the range (unit bench).
xls1  g g s1 s1 sg13_lv_pmos w=10u l=40u ng=1
xls2  g g s2 s2 sg13_lv_pmos w=10u l=40u ng=1
xlk   lk vls VSS VSS sg13_lv_nmos w=3u l=300u ng=2      ; two replica sink fingers
xlke  g en lk VSS sg13_lv_nmos w=0.3u l=4u ng=1
xlu   lk en VDD VDD sg13_lv_pmos w=0.3u l=10u ng=1      ; lifts lk when disabled, as in gm_unit

* ---- disabled state --------------------------------------------------------------------------
* The common sources and the fold nodes park on the wells of their own fingers, so a disabled
* unit's junctions sit near zero bias wherever the pins are. Parked on vcm, they held the wells'
* junctions in reverse by the pins' offset from vcm in states U2 to U9, which drew 17 pA from u1p
* at ff 70 C and 1.1 V. The switches are PMOS, so in normal mode their gates at VDD keep them off
* at any input level, and long, because their leakage there moves the tails' split.
xpk1  s1 en inp VDD sg13_lv_pmos w=0.3u l=4u ng=1
xpk2  s2 en inn VDD sg13_lv_pmos w=0.3u l=4u ng=1
xpg   g  en   s1  s1  sg13_lv_pmos w=0.3u l=1u ng=1
xpf1  fp en inn VDD sg13_lv_pmos w=0.3u l=4u ng=1
xpf2  fn en inp VDD sg13_lv_pmos w=0.3u l=4u ng=1

* ---- fold sinks ----------------------------------------------------------------------------
* Two 1u/200u devices a side, 400 um^2, sized for offset against gate leakage.
* Their gm over G (about 16) refers their mismatch and noise to the input. The gates on fg leak
* about 1.2 pA/um^2 at ff 70 C, and that current leaves the replica leg before its diode: with
* 1.5u/300u devices the sinks lost 5.8 nA a side there against 2.4 nA at tt, so X1 needed a third
* of its typical steering at fast and its cmfb ran out of range. Less than half the gate area
* cuts that loss to 3.5 nA, at the cost of about 0.5 mV of filter offset sigma.
xfp1  fp fg VSS VSS sg13_lv_nmos w=1u l=200u ng=1
xfp2  fp fg VSS VSS sg13_lv_nmos w=1u l=200u ng=1
xfn1  fn fg VSS VSS sg13_lv_nmos w=1u l=200u ng=1
xfn2  fn fg VSS VSS sg13_lv_nmos w=1u l=200u ng=1

* ---- cascodes ------------------------------------------------------------------------------
* Weak inversion at about 35 nA. Their gate sits one long-diode V_GS above VSS, which puts the fold
* nodes 0.17 V (ss 0 C) to 0.23 V (ff 70 C) above VSS, tracking the sinks' knee.
xkp   outp vk fp VSS sg13_lv_nmos w=6u l=4u ng=1
xkn   outn vk fn VSS sg13_lv_nmos w=6u l=4u ng=1

* ---- output sources ------------------------------------------------------------------------
* 0.95 of a tail each. The replica leg below is one tail into one of two sink devices, so the
* sinks carry two tails and the cascodes about one tail plus half the level-shift current. The
* steering returns the rest, the half level-shift current and a twentieth of a tail less the
* sinks' gate leakage (1.5 nA at ff 70 C), which puts cmfb1 at its balance at the typical corner.
* The thd bench is steep in this ratio: 0.9 of a tail read -33 dB and a whole tail -47.5 dB,
* because a static CM error at X1 turns the sensing pairs' curvature into ripple at twice the
* signal frequency. A whole tail left X1 0.12 V above vcm at the fast corner. The cascodes need
* their current because the pair's current swings by about 10 nA a side at the 150 mV peaks.
xop   ot vbt VDD VDD sg13_lv_pmos w=1.5u l=84u ng=1     ; 0.95 of a tail
xon   on vbt VDD VDD sg13_lv_pmos w=1.5u l=84u ng=1
xope  outp en_b ot VDD sg13_lv_pmos w=0.5u l=2u ng=1
xone  outn en_b on VDD sg13_lv_pmos w=0.5u l=2u ng=1

* ---- cascode gate leg ----------------------------------------------------------------------
xkt   kt vbt VDD VDD sg13_lv_pmos w=1.5u l=240u ng=1    ; a third of a tail
xkte  vk en_b kt VDD sg13_lv_pmos w=1u l=1u ng=1
xkd   vk vk VSS VSS sg13_lv_nmos w=0.5u l=300u ng=1

* ---- fold sink leg -------------------------------------------------------------------------
* One tail into one sink device. Its V_DS is its V_GS, 0.05 V to 0.1 V above the fold nodes', which
* moves the copy by 1% to 2% only. A replica with its own cascode on vk copied exactly, but left
* fg floating in a disabled unit, and the test states' operating points then failed.
xft   ft vbt VDD VDD sg13_lv_pmos w=1.5u l=80u ng=1     ; one tail
xfte  fg en_b ft VDD sg13_lv_pmos w=1u l=1u ng=1
xfr   fg fg VSS VSS sg13_lv_nmos w=1u l=200u ng=1

* ---- CM steering ---------------------------------------------------------------------------
* As in gm_unit, with whole fingers in both mirrors. The NMOS copies the cmfb's diode finger for
* finger, and the steering devices have two fingers each, because the input units return about
* 4 nA a side at tt.
xsm   sn cmc VSS VSS sg13_lv_nmos w=0.75u l=50u ng=2    ; copies d
* The enable's source sits one diode drop below VDD, only 0.43 V above its gate at the slow
* corner, so it is short and wide. A 0.5u/2u switch there left the leg starved and stopped the
* filter's operating point from converging.
xse   sn en_b cp VDD sg13_lv_pmos w=2u l=0.5u ng=1
xsd   cp cp VDD VDD sg13_lv_pmos w=2.5u l=100u ng=5
xcp   outp cp VDD VDD sg13_lv_pmos w=1u l=100u ng=2     ; 0.4 of d
xcn   outn cp VDD VDD sg13_lv_pmos w=1u l=100u ng=2

.ends gm_input
