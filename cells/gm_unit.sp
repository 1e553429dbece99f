* ==================================================================================================
* gm_unit.sp   Transconductor unit G with tails, loads, level shift
* ==================================================================================================
*
* The gate of the core follows its own sources through two PMOS diodes that run at a lower
* current density than the input fingers. V_SG is then fixed by the diodes, so the tails hold
* the input fingers at a constant V_SB and g_mb stays flat over the input common mode. The
* density ratio, set by the current at vls, fixes how far the wells sit below the sources.
* en low cuts tails, level shift and loads, and pulls the core's gate to VDD so that a
* disabled unit neither sources nor sinks current on its nodes.

.subckt gm_unit inp inn outp outn cmc en en_b vbt vbl vls VDD VSS

xcore inp inn s1 s2 outp outn g VDD VSS gm_core           ; dp carries +G(inp-inn)

* ---- tails ---------------------------------------------------------------------------------
* The doublet's sub-pairs split their tails 4:1 at rest, so 0.6 of any tail mismatch reaches the
* output. Tails therefore run near strong inversion with 120 um^2 each, like the loads.
xt1   t1 vbt VDD VDD sg13_lv_pmos w=1.5u l=80u ng=1    ; 25 nA from vbt, gm/ID about 10
xt2   t2 vbt VDD VDD sg13_lv_pmos w=1.5u l=80u ng=1
* Enable switches are long. When off they leak into the nodes of a unit under test, and short
* 0.5 um switches sank about 0.4 nA a node, which pulled its CM below the cmfb's reach.
xte1  s1 en_b t1 VDD sg13_lv_pmos w=0.5u l=2u ng=1     ; enable, 3 mV at 25 nA
xte2  s2 en_b t2 VDD sg13_lv_pmos w=0.5u l=2u ng=1

* ---- gate level shift ----------------------------------------------------------------------
* 10u/40u at 1.8 nA against 5u/40u fingers at 3.9 nA: the diodes run at a quarter of the fingers'
* density, so the fingers need about 0.23 V of forward V_SB to carry their share at the same V_SG.
* That V_SB also keeps 0.15 V of V_SD on the fingers at the +-80 mV peaks of the nodes, where the
* unit-level sweep found HD3 falling fast below 0.2 V. The input units get 6 nA and sit nearer
* 0.15 V, which leaves their tails room at an input common mode of VDD - 0.25 V. Each diode
* lives in a well tied to its own source.
xls1  g g s1 s1 sg13_lv_pmos w=10u l=40u ng=1
xls2  g g s2 s2 sg13_lv_pmos w=10u l=40u ng=1
xlk   lk vls VSS VSS sg13_lv_nmos w=1.5u l=300u ng=1    ; 3.6 nA (6 nA in the input units)
xlke  g en lk VSS sg13_lv_nmos w=0.3u l=4u ng=1
xgoff g en VDD VDD sg13_lv_pmos w=0.3u l=2u ng=1         ; gate to VDD when disabled

* ---- output loads ----------------------------------------------------------------------------
* Loads sit in moderate-to-strong inversion with 450 um^2 each, because their gm over G refers
* their offset and noise to the input about five times over. cmc steers a tenth of each load
* through a narrow device, because the gates on cmc are the second pole of the CM loop.
xlp   outp lg VSS VSS sg13_lv_nmos w=1.5u l=300u ng=1   ; 21 nA main sink
xln   outn lg VSS VSS sg13_lv_nmos w=1.5u l=300u ng=1
xcp   outp cg VSS VSS sg13_lv_nmos w=0.15u l=150u ng=1  ; CM steering, 2 nA at balance
xcn   outn cg VSS VSS sg13_lv_nmos w=0.15u l=150u ng=1

* ---- load gate switches ----------------------------------------------------------------------
* A disabled unit grounds its load and steering gates. Source switches below the loads leaked
* about 1.2 nA a unit into the node under test at the fast corner, more than cmfb can steer.
* The pass switches are 1u/1u, because 0.15u/10u ones cost the thd bench 7 dB at tt. The
* pull-downs are 0.15u/10u, because at the fast corner ten 1u/1u ones leaked enough from vbl to
* stop the filter. The fast corner still loses gain to this leakage, which remains open.
xlgp  vbl en lg VSS sg13_lv_nmos w=1u l=1u ng=1
xlgd  lg en_b VSS VSS sg13_lv_nmos w=0.15u l=10u ng=1
xcgp  cmc en cg VSS sg13_lv_nmos w=1u l=1u ng=1
xcgd  cg en_b VSS VSS sg13_lv_nmos w=0.15u l=10u ng=1

.ends gm_unit
