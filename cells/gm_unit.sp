* ==================================================================================================
* gm_unit.sp   Transconductor unit G with tails, loads, level shift
* ==================================================================================================
*
* The gate of the core follows its own sources through two PMOS diodes. The bias cell's replica
* sets their current so that the tails hold the input fingers at the replica's forward V_SB, and
* g_mb stays flat over the input common mode.
*
* The unit biases its load and steering gates from legs of its own, and en_b cuts every leg on
* its PMOS side. No NMOS switch then holds a shared bias line. A disabled unit parks its common
* sources and its core's gate on vcm, near its wells' level, so no junction of the core is forward
* biased.

.subckt gm_unit inp inn outp outn cmc en en_b vbt vls vcm VDD VSS

xcore inp inn s1 s2 outp outn g VDD VSS gm_core           ; dp carries +G(inp-inn)

* ---- n-well to substrate, estimated ------------------------------------------------------------
* The core's extraction holds no well junction, so its two n-wells on each input (1747 um^2 and
* 520 um of edge a net, about 0.37 pF at zero bias from the kit's NWell junction data) stay here
* as an estimate, placed as a cap_cmim.
xcwp  inp VSS cap_cmim w=15.7u l=15.7u
xcwn  inn VSS cap_cmim w=15.7u l=15.7u

* ---- tails ---------------------------------------------------------------------------------
* The doublet's sub-pairs split their tails 4:1 at rest, so 0.6 of any tail mismatch reaches the
* output. Tails therefore run near strong inversion with 120 um^2 each, like the loads.
xt1   t1 vbt VDD VDD sg13_lv_pmos w=1.5u l=80u ng=1    ; 18 nA from vbt, gm/ID about 10
xt2   t2 vbt VDD VDD sg13_lv_pmos w=1.5u l=80u ng=1
xte1  s1 en_b t1 VDD sg13_lv_pmos w=0.5u l=2u ng=1     ; enable, 2 mV at 18 nA
xte2  s2 en_b t2 VDD sg13_lv_pmos w=0.5u l=2u ng=1

* ---- gate level shift ----------------------------------------------------------------------
* Each 10u/40u diode lives in a well tied to its own source and carries half the sink's current,
* as the replica's one diode carries one sink finger's. The replica holds about 0.2 V of V_SB at
* 27 C, because V_SB is also the fingers' V_SD and the nodes' 80 mV peaks take it into triode
* below that (thd bench -33.5 dB at 0.18 V, -44.9 dB at 0.21 V).
xls1  g g s1 s1 sg13_lv_pmos w=10u l=40u ng=1
xls2  g g s2 s2 sg13_lv_pmos w=10u l=40u ng=1
* Long, because its output resistance holds the shift current, and V_SB with it, as the gate moves
* with the signal. Its noise and mismatch reach both sub-pairs alike.
xlk   lk vls VSS VSS sg13_lv_nmos w=1.5u l=150u ng=2     ; two replica sink fingers
xlke  g en lk VSS sg13_lv_nmos w=0.3u l=4u ng=1
* In a disabled unit lk is lifted to VDD, so the enable sits at V_GS = -vcm and the sink draws
* from VDD, not from vcm through the parked gate. In normal mode the pull-up is off at V_GS = 0
* and its few pA of leakage add to the sink.
xlu   lk en VDD VDD sg13_lv_pmos w=0.3u l=10u ng=1

* ---- disabled state --------------------------------------------------------------------------
* The NMOS park the common sources on vcm and the PMOS ties the gate to them. In normal mode the
* NMOS sit at V_GS = -vcm and the PMOS at V_SG near -0.4 V, so neither leaks from the core.
xpk1  s1 en_b vcm VSS sg13_lv_nmos w=0.3u l=1u ng=1
xpk2  s2 en_b vcm VSS sg13_lv_nmos w=0.3u l=1u ng=1
xpg   g  en   s1  s1  sg13_lv_pmos w=0.3u l=1u ng=1

* ---- output loads --------------------------------------------------------------------------
* Loads sit in moderate-to-strong inversion with 450 um^2 each, because their gm over G refers
* their offset and noise to the input about five times over. They sink the pair's current and the
* share that the CM steering adds at balance.
xlp   outp lg VSS VSS sg13_lv_nmos w=1.5u l=300u ng=1   ; main sink, 1.05 of a tail
xln   outn lg VSS VSS sg13_lv_nmos w=1.5u l=300u ng=1

* ---- load bias leg -------------------------------------------------------------------------
* A tail device feeds a load device, so each load copies the tail and the steering returns the
* pair's deficit of half the level-shift current. Half-current legs ratioed by width, length or
* series devices drifted by 10% to 20% between corners, which is more than cmfb can steer. The
* leg's tail is 4 um shorter than the unit's tails, so the loads sink 5% more and the steering
* has about 1.3 nA more to return a side at every corner. That fixed share lowers the spread of
* the steering need between tt and fast from 23% to 18%, and a 5% length ratio drifts by a few
* tenths of a nanoampere only. The leg's noise and mismatch reach both loads alike, so they only
* move the node CM.
xlt   lt vbt VDD VDD sg13_lv_pmos w=1.5u l=76u ng=1     ; 1.05 of a tail
xlte  lg en_b lt VDD sg13_lv_pmos w=1u l=1u ng=1
xld   lg lg VSS VSS sg13_lv_nmos w=1.5u l=300u ng=1     ; one load

* ---- CM steering ---------------------------------------------------------------------------
* cmc is the gate of the cmfb's output diode. Each unit mirrors it into a PMOS diode of its own,
* whose gate sets two small PMOS sources onto the outputs, a tenth of each load at balance. A
* rising node CM lowers cmc, so less current is steered into the node. The steering devices are
* 50 um^2 because their gm is close to G and their mismatch reaches the input almost one to one.
* Both mirrors are made of whole fingers of the device they copy, 0.375u/50u on the NMOS side
* and 0.5u/100u on the PMOS side. The earlier 0.3u:0.375u and 0.5u:2u width ratios gave 0.22 of
* the cmfb current a side at slow and 0.36 at fast, against 0.2 drawn, which held X2 to X4 60 mV
* above vcm at fast. Whole fingers alone brought them to 25 mV.
xsm   sn cmc VSS VSS sg13_lv_nmos w=0.375u l=50u ng=1   ; half of cmfb's two-finger diode
* The enable's source sits one diode drop below VDD, only 0.43 V above its gate at the slow
* corner, so it is short and wide. A 0.5u/2u switch there left the leg starved and stopped the
* filter's operating point from converging.
xse   sn en_b cp VDD sg13_lv_pmos w=2u l=0.5u ng=1
xsd   cp cp VDD VDD sg13_lv_pmos w=1u l=100u ng=2       ; two steering fingers
xcp   outp cp VDD VDD sg13_lv_pmos w=0.5u l=100u ng=1   ; a quarter of d
xcn   outn cp VDD VDD sg13_lv_pmos w=0.5u l=100u ng=1

.ends gm_unit
