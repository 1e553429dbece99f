Design failures
===============

Each failure below was met while the circuit, its model and the sequencer's flow were built. It
gives what was seen, its cause and the fix now in the cells, the model or the flow. The runs named
are ``signoff sim`` runs of one bench at one corner, or hand runs of a single block with the kit's
typical models.

1. Level shift with the wrong density ratio
-------------------------------------------

The first gm_unit ran its gate level-shift diodes at six times the current density of the input
fingers and put the wells only 0.03 V below the sources, with the gate 18 mV above VSS and the
shift sink out of saturation. A diode at higher density needs a larger V_SG, which the fingers can
match only with less forward bias. The diodes now run at about a quarter of the fingers' density
(10u/40u at 1.8 nA), which gives 0.23 V of forward V_SB at the three corners (unit run, hand deck).

2. Floating bus and operating point
-----------------------------------

The ac bench at tt stopped with "Transient op failed" and NaN on every node. In normal operation
the test bus had no DC path at all, because every bus switch and both mux switches were open. The
bus now rests on vcm through two transmission gates whenever the buffers do not read it.

3. Mirror port left open in the bias cell
-----------------------------------------

The first bias cell had a vbp port that nothing drove, so the cmfb tails were dead and the node CM
sat at 0.66 V to 0.76 V. The reference gate is now the IBIAS net itself, which every PMOS mirror
uses.

4. Extra current of the input units
-----------------------------------

U1a and U1b run 20% above the other units to make up the ladder's DC gain loss. With the loads of
the other units their surplus had to be sunk by cmfb1, X1 settled 40 mV above the other nodes, and
U3 (X2 to X1) kept only 0.04 V of V_SD at the signal peaks. The thd bench read -29 dB. The input
units now have their own load bias (vbli) fed by a copy of their tail, and the load biases follow
the tails, so every node sits within 5 mV of vcm (hand run of the thd deck at tt).

5. Gate-driven and bulk-driven CM sensing
-----------------------------------------

With +-80 mV on each side of a node, a weak-inversion differential-difference pair loses about two
thirds of its CM gain at the peaks. Wherever the loop had a static error, the node CM rippled at
twice the signal frequency by up to 17 mV. A bulk-driven sensing pair was tried and kept its gain
at the peaks, but its gain was five times lower and the static CM error grew to 0.1 V. The fix kept
the gate-driven pair and removed the static error instead (failure 4), which brought the ripple
below 1 mV at X2 to X4.

6. Doublet ratio and V_SB against HD3
-------------------------------------

With a 4:1 doublet and 0.2 V of V_SB the whole filter gave -33.7 dB THD at 300 mVpp, although
each unit alone gave -45 dB to -50 dB: ten units add their third harmonic almost coherently near
0.2 fc. A unit-level sweep of the doublet ratio and V_SB, with the outputs swinging as in the
ladder, found -60 dB to -66 dB at a 5:1 ratio and 0.25 V of V_SB. The thd bench then read
-47.7 dB at tt, and -45.1 dB with the final load switches (item 9), which meets the -40 dB row and
misses the -50 dB stretch goal.

7. CM loop margin at four units a node
--------------------------------------

Voltage injection alone gave 43 degrees at X4 and loop gains that did not fall below one above
100 kHz, because the gates on cmc load the cmfb's output diode more than it can drive there. The
bench now uses Middlebrook's double injection. It then gave 21 degrees at X1, where four units
hang on cmc. Each unit now steers 2 nA instead of 4 nA through a narrower device, and X1 carries
2 pF a side to VSS, which lowers its CM pole (55 degrees at tt, cmfb_loop bench). A standing
current in the cmfb's output diode was tried first and gave 65 degrees, but it cut the steering
range to +-1 nA, and at the slow corner X1 then ran to 0.54 V and the filter lost 58 dB.

8. Operating point of the test states
-------------------------------------

In every unit state the operating point failed and fell back to a transient that settled with the
bias block dead. Two or three filter nodes had no DC path, because all units on them were off. The
sequencer now parks each node that is neither the tested unit's input nor its output on vcm
(ctl[27:24]), and keeps insw closed in states U2 to U9 so that the pins hold the input units'
wells.

9. Leakage of the enable switches
---------------------------------

With the test states solved, the node under test sat 0.1 V below vcm and the cmfb loop gain fell
below one. The 2u/0.5u enable switches below the loads of the disabled units leaked about 0.4 nA
into each node at tt, and 0.3u/4u switches still leaked 1.2 nA at the fast corner. A disabled unit
now grounds the gates of its loads and steering devices instead. With 0.15u/10u gate switches the
thd bench fell to -38.2 dB at tt, and with 1u/1u pull-downs the fast corner's leakage from vbl
stopped the filter. The pass switches are now 1u/1u and the pull-downs 0.15u/10u (-45.1 dB at tt).
At the fast corner the lv NMOS still leaks about 0.7 nA at V_GS = 0, which drains vbl in the test
states, leaves their CM loops without gain and costs gain in normal operation. This is not yet
fixed and stands in signoff/pending.

10. Output conductance of the NMOS loads
----------------------------------------

The kit's lv NMOS has an Early voltage near 9 V at 300 um length and 0.2 V to 0.6 V of V_DS, so
each load adds about 1.8 nS per side and a unit has G/go near 15. The ladder loses about 5 go/G of
DC gain. The input units' 20% extra current cancels most of it at tt and slow, but at fast the
ac bench reads -1.6 dB at 10 Hz. This is not yet fixed and stands in signoff/pending.

11. Floating sampling capacitor
-------------------------------

With both ADC switches open the sampling node floated and the slow-corner operating point
returned NaN. The ADC model's reset now starts high, so the node is tied to VSS at t = 0.

12. Buffer noise and margin
---------------------------

The first buffer gave 20 uVrms from 1 Hz to 250 Hz, set by the flicker noise of a 0.5u/10u NMOS
mirror. Moving the mirror to 40 um and the input pair to 28u/14u gave 9.8 uVrms, but the slower
mirror pole dropped the fast-corner margin to 49 degrees. The second stage went to five units
(40 nA) and the nulling resistor to about 2.7 MOhm, which gives 64.9 degrees at fast.

13. Bulk sign in the first device sweep
---------------------------------------

The first sweep negated the PMOS bulk voltage twice, so forward bias was really reverse and Vt
rose with it. The sweep now sets the bulk from the polarity and the forward bias, and rejects any
curve whose Vt does not fall with forward bias.

14. Sequencer in Icarus and d_cosim
-----------------------------------

Icarus 13 does not support unpacked array parameters, so the testbench's expected words became a
function. ngspice does not expand $ROOT inside d_cosim's sim_args when run by hand and only warns
when the compiled module is missing, leaving every ctl line low. The hand deck writes the path in
before it runs and checks the normal word, so a missing module fails it.

15. Common-mode reference that followed the NMOS threshold
----------------------------------------------------------

The NMOS-diode vcm moved from about 0.37 V at slow to 0.22 V at fast, where the 1.5u/300u loads
lost their Early voltage, and the ac bench read -9.2 dB at 10 Hz at fast. The loads' knee (where
the Early voltage comes within 10% of its saturated value) is 0.20 V at 0 C and 0.27 V at 70 C
(vcm bench), so it follows temperature and hardly process. vcm_ref stacks four weak-inversion
self-cascode cells of one 0.5u/8u unit and gives 0.354 V (slow), 0.385 V (tt) and 0.433 V (fast),
at least 63 mV above knee plus swing at every corner and crossing (vcm bench, schematic). A first
version with single long lower devices spread by 24 mV over process, because the threshold moves
with length. Series units removed that spread.

16. Starved enable in the steering leg
--------------------------------------

With the units' CM steering moved to PMOS sources biased from a diode of each unit's own, the
whole filter's operating point failed at every corner, and the transient fallback ended with the
bias lines still charging. The 0.5u/2u PMOS enable sat between the diode and the NMOS mirror, so
its source was one diode drop below VDD and only 0.43 V above its gate at the slow corner. The
enable is now 2u/0.5u and the operating point converges by gmin stepping at tt, slow and fast.
The enables of the load, cascode-gate and fold-sink legs feed diodes near 0.25 V to 0.35 V in the
same way. As 0.5u/2u devices they let the power-up transients of the chain and testmode benches
stop with "timestep too small" 35 us to 48 us after the supply ramp, when the cascode-gate leg's
enable switched on abruptly (its source node rose at 3e5 V/s). They are now 1u/1u.

17. Mirror ratios by width and length
-------------------------------------

Load legs at half a tail (a 0.75u device, then a 1.5u/160u one) and a fold replica at 0.47u copied
10% to 20% off, and by different amounts at each corner, because the kit's narrow and very long
devices do not scale with W/L. That exceeded the 2 nA that cmfb can steer, and at slow every node
ran to 0.12 V with the filter 17 dB low. Each leg is now made of devices equal to the ones it
feeds: one tail device into one load device, and one tail into one of the two fold sink devices.

18. Gate leakage on the fold sinks' gate
----------------------------------------

At ff 70 C the fold sinks carried 15% less than four times their replica, with equal V_GS and a
larger V_DS. The replica leg's current did not all reach its diode: about 2.4 nA leaked through
the 4050 um^2 of NMOS gate on fg, about 0.6 pA/um^2 (unit bench, hand probe of the device currents).
The sinks are now two devices a side with a full-tail replica, so the ratio is 2 and the deficit
is 2.7 nA at ff 70 C. Level-shift sinks of 0.3u/60u on vls and vlsi were tried against the same
leakage, but the thd bench read 1.5 dB worse with them (-33.3 dB against -34.9 dB in a trial
whose fold was not yet balanced), so the signed-off cells keep 1.5u/300u there.

19. Cascode current and the fold's balance against THD
------------------------------------------------------

With 5 nA in the cascodes the input unit's HD3 at 150 mV peak was -30 dB, because the pair's
current swings by about 10 nA a side and the cascode on the low side nearly cut off. At about one
tail (31 nA) it is -53.5 dB (unit bench). The thd bench then turned out steep in the output
sources' ratio: 0.9 of a tail gave -33.3 dB, 0.95 -44.7 dB and a whole tail -47.5 dB at tt. A
static CM error at X1 turns the curvature of the weak-inversion sensing pairs into ripple at twice
the signal frequency (compare failure 5). A whole tail, in turn, left X1 0.12 V above vcm at the
fast corner with its steering cut off. The sources are 0.95 of a tail, which puts cmfb1 near its
balance at tt (thd bench -47.1 dB, ac at fast -0.2 dB).

20. CM loop margin with steering diodes of each unit's own
----------------------------------------------------------

Each unit's PMOS steering diode adds a pole near 30 kHz to 40 kHz to the CM loop. With 2 pF a side
on X1 alone, X1's loop had 34.7 degrees and X4's 45.8 degrees at fast in normal mode (cmfb_loop
bench). X1 now carries 5 pF a side, X4 1 pF and X2 and X3 0.5 pF, with the floating capacitors
trimmed by half the grounded value, which gives 52.8 degrees at tt, 58.2 degrees at slow and 60.6
degrees at fast over normal mode and every test state (cmfb_loop bench, extracted core).

21. Operating points of the test states
---------------------------------------

In the states U1a to U9 the cmfb_loop bench's operating point failed at tt and slow and its
transient fallback stopped with "timestep too small" at a control line. Two causes were found. The
state index was a voltage source feeding B-sources, and the fallback ramps every source, so the
control lines stepped through every state on the way. The index is now a parameter set with
alterparam and reset. Second, a disabled unit leaves its legs' diodes at zero current, whose nodes
then have almost no conductance at tt and slow. The cmfb_loop deck now puts 10 pS from every node
to ground (rshunt), 1% of a unit's output conductance, with which every state converges by gmin
stepping. 1 pS, which the sign-off options keep for every bench, was not enough there. 10 pS in
every bench stopped the power-up transients of the chain and testmode benches near 148 us with
"timestep too small" at the IBIAS node, so the larger shunt stays in the DC and ac decks. The ac
deck took it after the planted cmfb polarity fault stopped that deck's operating point at slow in
the CI run, which signoff counts as a crash rather than a catch.

22. Level-shift currents copied from the tails
----------------------------------------------

Deriving vls and vlsi from the tails through series devices held the input units' V_SB within
5 mV over the corners, but the ac bench then read -2.0 dB and later -3.2 dB at fast, against
-0.8 dB with the plain copies from IBIAS, whose higher level-shift current at ff 70 C gives the
input units more G there and makes up the fold's loss. The plain copies were kept.

23. Icarus shim and rejected time steps
---------------------------------------

Two of ten testmode samples stopped with "time reversal in Icarus Shim VPI", because d_cosim keeps
no Verilog state across a rejected time step. The sequencer's d_cosim view now runs through a
Verilator library built by ngspice's vlnggen from the same RTL, and Icarus stays for seq_tb and
its reset test. Before its first input event the Verilator view holds every control line low, so
the test-mode deck now starts from a supply ramp with every node at 0 V, as the chain bench does,
instead of relying on an operating point in which every unit was off.

24. Settling figure blind to the buffer
---------------------------------------

ADC B's long track ended together with ADC A's sample, so both capacitors shared the output and
settle_err_pct stayed near zero whatever the buffer did. B now tracks alone and opens before the
compared sample's reset. The Miller capacitor turned out not to govern this settling (four times
larger read 0.007% against 0.014%, first circuit, schematic). The second stage's pull-up does, and
the planted fault draws it as one unit instead of five.

25. ADC kick into X4 at the fast corner
---------------------------------------

With the mended settling bench the fast corner read 0.22%. Connecting the reset sampling
capacitors kicks X4's common mode down through the buffers' input pairs, and with 1 pF a side
cmfb4 had not recovered it at 250 us. X4 now carries 3 pF a side, which reads 0.041% at fast
(chain bench, extracted core) and keeps the CM margin at 66 degrees there.

26. Power-up time steps
-----------------------

The chain and testmode benches stopped with "timestep too small" at the IBIAS node 35 us to 50 us
after the supply ramp with the 20 us and 50 us step limits they run at. The leg enables were
widened (failure 16), and each deck carries a bench-only source with corners every 2 us through
the first millisecond, which keeps the step small while the bias lines and legs come up.

27. Test-mode error of the internal units
-----------------------------------------

With the revised cells the testmode bench read 0.86 mV to 2.28 mV over its ten samples, against
0.5 mV, while the folded input units read 0.02 mV to 0.06 mV (extracted core, tt, CI run of
bd0f6e8). The internal units' channel probes showed 10 pA to 77 pA of settled differential current
at the end of each state. A trial that moved the disabled cores' gates from VDD to vbt left the
error at 1.92 mV and cost the input range at two crossings (icmr_gain 3.5 dB at ff with wcs
passives), and was dropped.

The circuit was not at fault. An operating point of state U8 with the schematic core read 0.35 pA
of residual, and the same deck with the extracted core 77.5 pA. Magic lists the common source as
the drain of half the extracted fingers, and PSP reports ids in its own frame, in which those
devices are swapped (sdint = -1), so their 3 nA each entered the sum with the wrong sign, and the
mismatch between the two outputs' swapped fingers remained. Each probe term is now ids*sdint,
with which the same operating point reads 1.47 pA, and the measurement's test has a swapped device
with a known answer. The testmode bench then reads 0.038 mV to 0.069 mV over its ten samples
(signoff sim at tt with the corrected probes, extracted core).

28. Ladder loss at ss 0.9 V 70 C
--------------------------------

The crossings run read -1.47 dB at 10 Hz and 2.3 dB of gain deviation over the input range at ss
0.9 V 70 C. The internal units' forward V_SB was 0.27 V there, and each of their input nets
carried 0.33 nA of well current, about 6 nS against a unit G near 40 nS on X2 and X3.

Operating points of one internal unit showed the level-shift sinks and their enables saturated at
every corner and the tails only slightly below their knee (ss at 1.0 V read 0.28 V as well), so
headroom was not the cause. The 0.15 um shift copy gave 0.152 of a tail at tt, 0.125 at ss 70 C
and 0.207 at ff 70 C, while V_SB at a fixed ratio rose only 0.01 V to 0.02 V over temperature.
The copy's narrow-width process spread set V_SB.

Three attempts were made.

1. vls raised to 4.6 nA gave -0.50 dB there but cost the thd bench 15 dB at tt (-31.8 dB). The
   same current with 13 um diodes read -45.8 dB, so thd follows V_SB at tt and not the current.
2. Short sinks (1u/4u, a 0.5u/2u diode and a 0.75u/225u copy) met every row at ss 0.9 V 70 C
   (0.20 dB, 0.70 dB of deviation), but the cutoff fell to 222.3 Hz at fast and 184.9 Hz at ff
   1.1 V 70 C with wcs passives (failure 29).
3. A shift copy as wide as the tail mirror (0.75u/185u), its diode 0.5u/4u, the units' sinks
   1u/8u and the level-shift diodes 11u/40u met every row at every crossing (make crossings on
   b0a5839, extracted core): 0.16 dB, 253.8 Hz, 0.72 dB of deviation and 0.092 nA at ss 0.9 V
   70 C. It cost 2.1 dB of thd at tt (-45.3 dB), and the slow corner's icmr_gain rose from
   0.55 dB to 0.90 dB. In the CI run of b0a5839, however, two of the ten testmode samples had
   not finished after the bench's 60 minutes (sample 7 had reached 137 ms of 167 ms), against 12
   to 38 minutes for the other eight, which read 0.042 mV to 0.074 mV. Why those two samples
   slowed down was not found in the time left, so the change was reverted, and the crossing
   stays open in signoff/pending with these figures.

29. Short level-shift sinks at the fast crossing
------------------------------------------------

At ff 70 C the CM loops sit near saturation, with the nodes 50 mV to 90 mV above vcm. A short
sink's current follows the raised gate, V_SB in the filter fell to 0.15 V and G with it. The next
table gives the sweep of sink length that traded this cutoff against the slow corner's input
range (ac and icmr benches, extracted core).

.. list-table::
   :header-rows: 1

   * - Sink / diode
     - Cutoff at ff 1.1 V 70 C wcs
     - icmr_gain at slow
   * - 1u/4u / 0.5u/4u
     - 182.3 Hz
     - 0.82 dB
   * - 1u/6u / 0.5u/6u
     - 186.6 Hz
     - 0.83 dB
   * - 1u/8u / 0.5u/4u
     - 190.8 Hz
     - 0.885 dB
   * - 1u/16u / 0.5u/8u
     - 193.2 Hz
     - 0.88 dB (fast g10 -0.57 dB)

The 1u/8u sink was kept.

30. Settling at the fast corner and the nodes' CM
-------------------------------------------------

With the 1u/8u sinks and 10 um diodes the chain bench read 0.081% of settling at fast, against
0.041% before, and the 1u/16u sinks read 0.36%. The figure follows how far the nearly saturated CM
loops let the nodes float above vcm at ff 70 C, where the lowest node voltage under the tone was
0.419 V, 0.422 V and 0.445 V for the three cases. A shift current a tenth higher, with 11 um
diodes to hold V_SB at tt, brings the nodes down and reads 0.040% and -0.64 dB at fast and
-45.3 dB in the thd bench at tt. A 0.75u/170u copy with 12 um diodes read 0.006% but put the slow
corner's icmr_low at 0.25 V.

31. Clock tree without parasitics in the sequencer's final timing
------------------------------------------------------------------

The first routed run of the sequencer's flow warned in its final step that the pins of the clock
buffers clkbuf_0_pins[0], clkbuf_1_0__f_pins[0] and clkbuf_1_1__f_pins[0] were not found, and an
annotation check found two partially unannotated drivers, so the clock nets were timed without
their wires. The clock tree builder names its buffers and nets after the clock net pins[0], and
the final parasitics file writes those names with escaped brackets that OpenSTA does not match
back to the instances. A step after clock tree synthesis (flow/clock_names.tcl) now renames every
instance and net that carries pins[0] to carry tck, except the port's own net. The corner report
begins with the annotation check, and its parser fails on any unannotated driver (seq_flow bench,
signoff sim at tt).

32. Model cutoff 7.4% high at tt
--------------------------------

The first model read 271.6 Hz against the transistors' 252.9 Hz at tt, with a gain of -0.22 dB
against +0.40 dB. In the filter the tail gates of the eight internal units leak about 1.6 nA of
the 22.7 nA that the vbt copy carries, so the tails run at 21.1 nA, against 22.5 nA in a deck with
two units (G of 35.0 nS against 38.0 nS). Each unit deck of the model bench now carries idle
blocks that give the bias lines the filter's fan-out (benches/model/fanout.sp), which brought the
error to 1.2% (model bench, signoff sim at tt).

33. Model noise from the buffers' common mode
---------------------------------------------

The model read 97 uVrms against 68.3 uVrms from the noise bench, with 65 uVrms from the buffers
alone against 13.2 uVrms in the filter. The single-ended buffer noise deck carried the noise of
vcm, which cancels differentially in the filter. The deck now reads two buffer paths
differentially, which gives 13.9 uVrms for the buffers and 73.2 uVrms in all.

34. Model passband at the fast corner
-------------------------------------

The model read +0.37 dB at fast against -0.22 dB from the transistors. At ff 70 C each unit's
input has 0.67 nS of real conductance, flat from 1 Hz to 1 kHz (0.025 nS at tt), and the buffer
path 0.40 nS a side. The model now keeps the real parts of these admittances, which gives -0.43 dB
and a cutoff error of 0.9% instead of 2.8% (model bench, signoff sim at fast).

35. Model THD from one wiring of the unit
-----------------------------------------

The model read -54.1 dB against -47.4 dB from the thd bench. The unit's transfer had been taken
only as a termination unit is wired, with its output the inverse of its input, but a coupling
unit's output is in phase with its input, and the pair's drain voltage bends the transfer
differently. A scratch copy of the thd deck with a linear CM sense still read -46.1 dB, which rules
out the cmfb's curvature. The model now fits each unit's output current over a two-dimensional
DC sweep of input and output voltage (-46.95 dB). A fit over the whole sweep then read 100 mVpp at
its own residual (-60.8 dB against -73.5 dB), so each amplitude now gets a fit over twice its peak
(-70.6 dB, make model-thd).

36. CM steering balance at the fast corner
------------------------------------------

At ff 1.1 V 70 C the cmfb output diodes carried 1.7 nA (X1) and 3.7 nA (X2 to X4) of their 20 nA
range, and the nodes sat 93 mV and 60 mV above vcm, against 7.1 nA, 6.1 nA, 19 mV and 26 mV at tt
(operating point of the ac bench's circuit, schematic core). Every row was met, but the chain
bench's settling at fast had moved between 0.006% and 0.36% with small changes of the units'
balance (entry 30). Probes of the steering legs found two causes. The width-ratioed mirrors
(0.3u:0.375u NMOS, 0.5u:2u PMOS) steered 0.22 of d a side at slow, 0.27 at tt and 0.36 at fast,
against 0.2 drawn, so a fast node reached balance at a small d. At X1 the input units' fold sinks
also lost 5.8 nA a side at fast against 2.4 nA at tt, because about 2.7 nA of gate current
(1.2 pA/um^2, twice the figure of entry 18) leaves the replica leg before its diode. X1 then needed
only a third of its typical steering there.

Three attempts were made. The table below gives their figures (operating points with the
schematic core, the rest from signoff sim with the extracted core). CM errors are node CM less
vcm at ff 1.1 V 70 C, and d is the cmfb output diode's current there.

.. list-table::
   :header-rows: 1

   * - Attempt
     - CM error X1 / X2..X4
     - d X1 / X2..X4
     - cmfb_pm tt / slow / fast
     - Settling at fast
     - thd, noise, offset at tt
   * - before
     - 93 mV / 61 mV
     - 1.7 nA / 3.7 nA
     - 52.9 / 58.3 / 60.5 deg
     - 0.041%
     - -47.4 dB, 68.3 uV, 2.61 mV
   * - 1, whole-finger mirrors, 1/7 of d a side
     - 74 mV / 25 mV
     - 2.7 nA / 7.7 nA
     - 61.9 / 65.4 / 69.4 deg
     - 0.106% (missed)
     - -45.0 dB, 68.3 uV, 2.66 mV
   * - 2, as 1 with 1u/200u fold sinks
     - 30 mV / 25 mV
     - 6.9 nA / 7.7 nA
     - 62.5 / 65.1 / 58.8 deg
     - 0.107% (missed)
     - -46.1 dB, 69.1 uV, 3.08 mV
   * - 3, as 2 with loads at 1.05 of a tail and 1/4 of d a side
     - 30 mV / 24 mV
     - 7.0 nA / 7.8 nA
     - 56.3 / 59.7 / 52.5 deg
     - 0.069%
     - -46.4 dB, 70.1 uV, 3.14 mV

In the first attempt every steering mirror was built from whole fingers of the device it copies
(0.375u/50u NMOS, 0.5u/100u PMOS), which held the steering ratio within 10% over the corners. In
the second the fold sinks and their replica became 1u/200u, the same W/L with less than half the
gate area, which cut the sinks' loss at fast to 3.5 nA a side. Sinks of 0.75u/150u brought X1 to
17 mV but read 3.55 mV of offset sigma. In the third the load leg's tail was shortened to 76 um,
so the loads sink 1.05 of a tail and the steering has about 1.3 nA more to return a side at every
corner, and the cmfb diode became two fingers, of which each internal unit copies one. The third
met every row at tt, slow and fast and is in the cells, at 1.28 uA of supply at tt.

Settling at fast followed the steering ratio rather than the nodes' CM, which corrects the reading
of entry 30: 0.106% and 0.107% at 1/7, 0.069% at 1/4 and 0.041% in the old cells, whose ratio was
0.36 at fast. The figures fit a recovery from the ADC's downward kick on X4 that is limited by the
steering's spare current, the ratio times 20 nA less the need (about 1.9 nA, 3.4 nA and 5.8 nA a
side). This was not checked with a transient probe. The thd bench at tt lost about 1 dB with the
centred nodes. A sweep of the steering ratios (1/7 to 1/5 for the internal units, 1/3 to 1/2 for
the input units) read -42.4 dB to -47.4 dB with no simple trend, and -47.4 dB needed X2 to X4
about 15 mV above vcm at tt, which would put them about 40 mV above vcm at fast.

37. Internal units' forward bias set by a density ratio
--------------------------------------------------------

The internal units' V_SB came from their level-shift diodes running at a quarter of the fingers'
density (entry 1), so it rose with temperature and spread with the narrow vls copy: 0.142 V at
fast 0 C to 0.283 V at slow 70 C over the five corners and the range's ends (icmr bench, commit
db54a6d). At 70 C the wells' junction current, which rises about 50 times from 27 C, loaded X2 and
X3, and the 10 Hz gain fell to -1.8 dB at ss 70 C. The level-shift current now comes from a
replica of half a unit in the bias cell, whose wells sit a fixed stack below its common source.
Six attempts led there, all read with signoff sim of the unit, icmr and thd benches.

- A stack of two PTAT self-cascode cells alone gave 0.167 V at 27 C in the filter and a THD of
  -28.1 dB, because V_SB is also the pairs' V_SD at the nodes' 80 mV peaks. The stack was raised
  to 0.21 V at 27 C, and a 1200 um PMOS junction clamp on the replica's well now takes up to 6 nA of
  the upper cell's 10 nA at 70 C, which holds V_SB near 0.18 V to 0.19 V there.
- The replica first fed its one diode from a whole sink, while a unit's sink feeds two diodes, so
  the units sat at 0.32 V against the replica's 0.24 V. Each unit's sink is now two fingers of the
  replica's.
- A copy of the tail enable in the replica, gate at VDD, leaked about 1 nA of gate current into the
  sink at ff 70 C 1.1 V and made V_SB follow the supply. It was removed.
- Sink fingers of 1.5u/300u lost 0.6 nA of the replica's 2.2 nA to gate leakage at ff 70 C and put
  the units 56 mV above the replica, and 0.5u/100u fingers put them 16 mV below it through drain-
  induced barrier lowering at unequal V_DS. 0.75u/150u fingers are kept.
- Stack units of 0.5u/8u ran in moderate inversion with 50 mV of process spread, and 4u/4u units
  stopped the icmr sweep with "timestep too small" at tt 0 C 0.9 V for a reason not found. 4u/8u
  units converge everywhere.
- Replica drains on an NMOS diode, to match the units' V_SD, pulled the units to 0.128 V at ff 70 C.
  Abandoned.

38. Disabled cores that forward-bias their wells
------------------------------------------------

A disabled unit pulled its core's gate to VDD, so the level-shift diode's drain forward-biased its
well (the common source), and the fingers' sources then forward-biased into the node wells: 0.70 nA
out of an input well at ff 1.1 V 70 C, and 91 pA to 612 pA a net at 70 C over the corners (states
bench, commit db54a6d). The common sources are now parked on vcm and the gate tied to them. Floating
fold nodes in a disabled input unit then held its drain junctions 0.3 V in reverse and drew 21 pA
into each well, so the fold nodes are parked on vcm too, which gave 10.5 pA. The input units' wells
also sat on the pins in the test states, 0.15 V above their parked sources at 1.1 V, and drew
17.1 pA at ff 70 C (states bench). A disabled input unit now parks its common sources and fold
nodes on its own wells through PMOS switches, so its junctions see no bias whatever the pins do,
and the worst net reads 5.1 pA at fast 70 C 1.1 V (signoff sim of the states bench).

39. Test-mode samples held up by abstol
----------------------------------------

Samples 5 and 7 of the testmode bench took two to four times the others' time. A run of sample 5
with every node saved put 9612 time points in the first millisecond of state U6, at about 20 ns a
step, while no node's truncation error was above 1.6e-4 of its tolerance. The steps doubled and
then fell by eight after each failed doubling, so Newton was failing to converge, on nodes such as
the disabled U1a's fold nodes (4 uV of span) and U6's enable line (0.13 uV). The deck's
abstol of 1e-14 was the cause. With the default, sample 5 fell from 26184 points and 47 minutes to
6109 points and 70 s, and its readout moved by less than 0.2 uV. Raising itl4 to 50 did not help.

Three other changes to the long benches failed on the way. A 1 ms supply ramp without breakpoints
stopped one to three test-mode samples in ten with "timestep too small" at IBIAS. The trigger was
gm_input's node kt, which floats while the unit's tail copy is off and is pumped to about -1.8 V by
the falling vbti before it snaps back (tt, sample 2); 3 ms ramps, a 2 us grid and itl4 = 100 did not
help, so the ramp stays at 100 us with a 1 us grid from 100 us to 300 us. ADC clock edges of 1 us cut
the chain's points by only 5% and stopped it at IBIAS at 26 ms, so they stay at 10 ns. An ideal
IBIAS sink pulled IBIAS to -0.19 V during a slow ramp, before the reference diode could carry its
current, and now has a weak-inversion compliance factor that is 1 within 1e-9 in operation. The
floating kt node itself is left in gm_input.

40. Measuring the junction margin and the disabled wells
---------------------------------------------------------

Ammeters in series with each unit's inputs, in a copy of the filter, first measured the disabled
wells. They also carried the 10 pS node shunt and the current of the well estimate's cap_cmim node,
about 10 pA at mid-supply, so U1a's ammeter read +7 pA while its wells sourced 3 pA. The states
bench now sums the fingers' own PSP bulk currents (ibe), found from the listing. In the junction
bench, a loop of altermod over model and term names reached no device (ratio 1.000), and a reset
reloads the kit's values, so a generated script of literal names scales the models in steps and the
lone fingers must show 3.0 and 10.0 times their current or the run fails. The fingers were first
chosen as PMOS whose well is on neither end, which missed U2 and U9, whose wells share a net with an
output, and then as PMOS off the supply, which caught the cmfb and buffer pairs; they are now the
devices under each gm_core instance. ngspice's compose read a list of negative gains as one
expression, so each factor writes its own row.

41. Supply current over the range
---------------------------------

Every current is PTAT, so the supply rises 14% from 27 C to 70 C, and with the replicas it reached
1.59 uA at tt 70 C 1.1 V and 1.78 uA at ss 70 C 1.1 V against the own row's 1.48 uA (supply bench,
signoff sim). Copying every bias from whole 0.3u/20u reference units and whole NMOS fingers, with
the tails still at 25 nA, first made it worse: 1.765 uA at tt 70 C and 1.835 uA at slow 70 C, and the
cutoff at tt 70 C 1.1 V rose from 261.7 Hz to 298.0 Hz. The old 0.75u and 1.05u copies of the 0.3u
reference had given well below their width ratio, so the tails had run near 22 nA. The tails now
run at 18.3 nA from eleven reference units' worth of NMOS fingers, the node capacitors shrank by
about 10%, and the supply reads 1.206 uA at tt 27 C and 1.464 uA at worst (slow 70 C 1.1 V). Two
steps failed on the way. An eleven-finger NMOS diode at 0.91 nA a finger raised the supply at fast
70 C 1.1 V from 1.321 uA to 1.448 uA, likely through the thin fingers' leakage, so the mirror steps
are six fingers at 1.67 nA. Input-unit tails at 1.33 times the others' left junction_margin at
-1.08 dB at slow 70 C 0.9 V, because a lower G weighs the same junction current more, and a ratio of
1.36 gives -0.89 dB.

42. Resizing the junction clamp
-------------------------------

With the tails at 18 nA, resizing the clamp did not recover junction_margin at slow 70 C 0.9 V:
-1.44 dB, -1.25 dB and -1.19 dB for 600 um, 800 um and 1800 um against -1.08 dB at 1200 um, and a
doubled upper-cell feed gave -1.10 dB (1200 um) and -1.56 dB (2400 um). The junction bench triples
the clamp's junction with the fingers', so a larger clamp starves the replica in that case. The
clamp stays at 1200 um and the input-unit tail ratio closed the margin (entry 41).

43. Input units' forward bias over the input range
--------------------------------------------------

The input units' V_SB spans about 0.084 V (bottom of the input range) to 0.151 V (top) over the
five corners and the range's ends, against a 20 mV band near 0.10 V (icmr bench, signoff sim). At
the bottom of the range the unit's own level-shift sink leaves saturation, with the gate near
0.056 V, and the replica's first stack feed is short of headroom at ss 0 C 0.9 V (design review,
DR-38). Three attempts are recorded, each read with the icmr bench at the five corners and the
range's ends:

1. The density-ratio level shift from a fixed vlsi copy (circuit of a61def0): 0.034 V (fast 0 C)
   to 0.166 V (slow 1.1 V).
2. A replica of the input unit on vbti with a shallower well stack, which feeds vlsi: 0.083 V to
   0.153 V, and 0.084 V to 0.151 V once the bias copies were redrawn (CI run of 217af5a).
3. As 2 with the level-shift diodes doubled in the unit and its replica: the bottom rose only from
   0.0835 V to 0.0859 V, and at slow 70 C icmr_gain went to 1.36 dB and icmr_high to 0.30 V,
   because the wider diodes take more of the tail and lower G. Reverted.

The row stays pending at the figures of attempt 2.

44. Cutoff spread over the passives' crossings
----------------------------------------------

Under the five-corner lock the cutoff of the circuit of a61def0 spanned 169.1 Hz (fast_wcs, 0 C,
0.9 V) to 318.5 Hz (slow_bcs, 70 C, 1.1 V), a ratio of 1.88 against the window's 1.67. make spread
splits the spread into its terms, each moved alone from the typical point (tt, 1.0 V, 27 C, typical
passives) with the ac bench and gm_core extracted. The table gives the ratio of the higher cutoff
to the lower for each term, before (circuit of a61def0) and after the replica-held V_SB and the
redrawn bias copies (make spread on acbc934, whose cells are those of the CI run of 01c7890).

.. list-table::
   :header-rows: 1

   * - Term
     - Moved
     - Before
     - After
     - Architecture, section 5
   * - process
     - ss and ff, 1.0 V, 27 C, typical passives
     - 1.474 (291.1 Hz ss, 197.5 Hz ff)
     - 1.092 (254.5 Hz ss, 233.1 Hz ff)
     - 1.07 gamma, 1.05 gate leakage
   * - passives (MIM)
     - bcs and wcs at tt, 1.0 V, 27 C
     - 1.203
     - 1.199
     - 1.22
   * - supply
     - 0.9 V and 1.1 V at tt, 27 C
     - 1.038
     - 1.053
     - 1.04
   * - temperature
     - 0 C and 70 C at tt, 1.0 V
     - 1.062
     - 1.038
     - 1.05
   * - product of the terms
     -
     - 1.955
     - 1.431
     - 1.50
   * - whole, over the 20 points
     - five corners, both supplies and temperatures
     - 1.883 (169.1 Hz to 318.5 Hz)
     - 1.417 (203.4 Hz to 288.1 Hz)
     - window 1.667

The process term was the spread of the internal units' V_SB between corners (0.14 V at ff 0 C to
0.28 V at ss 70 C), through the bulk coupling, and the vls copy's narrow-width spread. With every
unit copying the replica's V_SB and every bias copy made of whole units, it fell to 1.09, about
what gamma's spread through the oxide predicts. The passives' term is the kit's MIM spread and
stays. The whole spread now sits inside the window, and the node capacitors centre it: the
geometric mean of 203.4 Hz and 288.1 Hz is 242.1 Hz, the window's own. The terms do not multiply
exactly, because the extremes pair ss with bcs at 70 C and 1.1 V, and ff with wcs at 0 C and 0.9 V.

45. Distortion at 70 C
----------------------

The junction clamp lowers the internal units' V_SB from about 0.21 V at 27 C to about 0.185 V at
70 C, and that V_SB is also the pairs' V_SD, from which the nodes' 80 mV peaks take their share. The
thd bench reads -30.5 dB at tt 70 C against -44.9 dB at 27 C (signoff sim, commit 29035a3), and at
27 C it fell from -44.9 dB at 0.215 V to -39.1 dB at 0.194 V, -33.5 dB at 0.179 V and -28.1 dB at
0.167 V. junction_margin, which holds the 10 Hz gain at 70 C with three times the junction
current, has about 0.1 dB left at 0.17 V to 0.18 V and needs the lower V_SB. Direct drains cannot
serve both (design review, DR-30 and DR-36). Folding the internal units, as the input units are
folded, frees V_SB from V_SD at about 0.4 uA, which the supply over the range now lacks. Lower node
swings through the ladder's scaling, or a clamp aimed to hold V_SB at its 27 C value with the
junction margin found elsewhere, are the options left. The own row thd_range stays pending.

46. Input T-switch on vcm
-------------------------

A T-switch for insw was built as the architecture's section 6 describes: a pin-side gate closed in
normal operation only (the inverse of ctl23), the unit-side gate on ctl17, and the midpoint parked
on vcm in every test state. The states bench walked every state a second time with INN at VSS. On
its own commit (29035a3, before the bias copies were redrawn) it read 2.5 uV of readout shift and
6.2 pA of disabled well current at fast 70 C. In the CI run of 01c7890, with the redrawn bias and
the input units parked on their own wells, the readout shift reached 84 uV at fast_wcs 70 C 0.9 V,
and the CM-loop bench found no loop gain (0.01 to 0.08 at DC) in four test states at slow and in six
at slow_bcs, whose transistors are the same, while the same bench on the cells without the
T-switch read 57.8 deg at slow. Every operating point there converged only by gmin stepping, so the
test states with U1a and U1b's whole parked network hung on vcm_ref's high-impedance output have more
than one solution or a poorly conditioned one. A second review also found the off pin-side gate
drawing 2.2 nA out of vcm with INN at VSS (design review, DR-40). The T-switch was taken out, and
insw is one gate a pin again. The next attempt needs a parking level stiffer than vcm_ref's output,
and the CM-loop bench at slow and slow_bcs before anything else.

47. Run time of the settling fault
----------------------------------

The clean-clone CI run of 217af5a took 72 minutes, of which the faults took 54. The settling fault
reruns the chain bench at the five corners one after another on one thread, and a chain run took
10 to 12 minutes there (about 48700 time points at tt). Three ways to fewer time points were tried
on the first 12 ms of the chain at tt (extracted core).

1. ADC clock edges of 100 ns instead of 10 ns gave 5436 points against 5498.
2. ADC reset edges of 1 us stopped the run with "timestep too small" at IBIAS at the first, third or
   fifth rising reset edge, as 1 us clock edges had done before (entry 39). The edges stay at 10 ns.
3. A 100 us step limit instead of 20 us saved 10% of the points but moved the held samples by up
   to 182 uV, so the limit stays.

A relative tolerance of 1e-3 for the chain alone, against 1e-4 for the other benches, took a third
of the points off (3658 against 5498), and moved the held samples by at most 9 uV and the track
ends by at most 6 uV. Over the whole bench at the five corners (signoff sim, extracted core) it
reads 29328 to 30794 points and about 7 minutes a corner. Against the CI run of 217af5a the gain
moved by at most 0.0003 dB, and the settling error by at most 0.0028% of the step (0.04631% to
0.04906% at fast, against 0.1%). The CI run of 28f47a7 then took 46 minutes, 34 of them in the
faults, which is inside the hour but not the 30-minute aim. The settling fault's five chain runs,
one after another, are still the longest part.

48. Test-mode readout and the node shunt
----------------------------------------

The testmode bench read up to 0.137 mV (sample 2, U1a, tt, extracted core) against 0.081 mV before
the flat level shift and the parked disabled units were built. The readout agreed with the voltage
between U1a's inputs to 1 uV, so the error was the unit's residual output current, -5.08 pA,
over its G. Summing every device current at X1's nodes found 6.5 pA drawn from one input by the
disabled U1b's park switch xpk1 against 0.39 pA by xpk2, passed on through xpg into the gate net,
where no device current accounted for it. The sign-off options put 1 pS from every node to ground,
device-internal nodes included, and U1b's twelve fingers and the gate net, parked on one input,
draw about 5.4 pA of it. At a61def0 the disabled gate sat on VDD, which supplied that current.

Sweeping the shunt on sample 2 gave 0.877 mV at 10 pS, 0.137 mV at 1 pS, 0.062 mV at 0.1 pS and
0.055 mV at 0.01 pS and below. The testmode deck starts from power-up and needs no shunt for its
operating point, so it now sets 0.01 pS, and the ten samples read 0.038 mV to 0.058 mV (signoff
sim at tt, extracted core). Moving the disabled input unit's gate onto vcm removed the term in the
circuit too, but left state U1b's CM loop without a solution at slow_bcs, as the T-switch had
(entry 46), and was dropped.

49. Catching the swapped CM sense
---------------------------------

The planted fault cmfb_polarity turns every CM loop into positive feedback. In the CI run of
217af5a the ac deck's operating point stopped with "timestep too small" at two of the cutoff's
twenty points, and a run that stops is no catch. The ideal IBIAS sink of the ac benches was the
first suspect, because source stepping does not scale a B-source. A sink with the reference's
compliance gave 11.4 Hz at both failing points but left tt 0 C 1.1 V in a transient operating point
that had not ended after 30 minutes. Transient operating points of 20 ms (optran, with gmin and
source stepping or without) and of 10 ms with a 2 ms supply ramp ended in NaN at tt 0 C, reported at
IBIAS. Raising itl1, gminsteps and srcsteps, a larger gmin or a looser reltol did not help at fast
0 C 0.9 V either. Only a 1 nS node shunt found a solution there, and it is a thousand times the
benches' shunt and 3% of a unit's G, so it would move the cutoff itself. A circuit whose loops run
away has no single operating point to find, so the ac bench keeps its ideal sink and the fault
stays open against the cutoff row. The same patch is caught by the
chain bench, which starts from power-up and solves no operating point: function_tt reads -67.5 dB
(signoff sim on the patched copy at tt), and it is planted a second time against that row.

50. Full-scale settling and the buffers' input wells
----------------------------------------------------

With the input held at +150 mV or -150 mV differential and both ADCs sampling at 1 kS/s, each
output ended its 250 us track high by 0.057% (fast, 70 C, 1.1 V) to 0.235% (slow, 0 C, 0.9 V),
against 0.1%, at 14 of the 20 points of the five corners at 0.9 V and 1.1 V and 0 C and 70 C
(signoff sim of the settle_full bench on the cells of d7d1438, extracted core, six tracks a
level). The chain bench takes its settling sample
after the tone has stopped, so no bench had sampled the outputs with a level at X4.

When a track switch closes, the reset capacitor pulls the output down, and the buffer's tail
follows it by up to 0.37 V. The input pair's wells sat on the tail, so gate-to-well capacitance
carried the dip into X4 and kicked its common mode down by 39 mV at tt (34 mV at slow). The CM loop
pulls X4 back while the buffer slews, and when the tail returns X4 overshoots by what the loop has
already corrected, which cmfb4 must then remove within the track. At full scale X4 swings 75 mV a
side, which drives cmfb4's weak-inversion pairs out of their linear range and takes most of the
loop's gain, so X4 was still 0.6 mV above its level at the end of the track.

The pair's wells are now on VDD, which takes the tail's dip off X4 (1.7 mV of kick at tt). The body
effect raised V_SG by 34 mV at the slow corner and left 0.113 V across the tail at VCM + 75 mV and
0.9 V, below the 0.12 V that the plan keeps across current sources, so each side became two 28u/14u
fingers, which read 0.129 V there. One 56u/14u finger read 60 mV more V_SG in the kit's model than
two 28u fingers. With one 28u finger on VDD the figure was 0.0067% at worst over the 20 points
(signoff sim, six tracks a level), and with two fingers the CI run of e931cb4 reads 0.0014% to
0.0073% (tt, 0 C, 1.1 V) with four tracks a level, both with the extracted core.

The planted slow buffer, whose settling row read 0.101% at tt before, reads 0.031% there with the
kick gone (signoff sim of the chain on the patched copy), so it no longer fails that row. It now
stands against the settling_full row, which it moves to 0.108% to 2.13% over the twenty points
(CI run of e931cb4).

The noise bench's sweep of 20 points a decade from 1 Hz ended at 223.9 Hz and left out the top of
the band. It now sweeps 1 Hz steps from 1 Hz to 250 Hz and reads 78.4 uVrms at tt (CI run of
e931cb4), against 73.5 uVrms with the old sweep on the same cells, and a 0.1 Hz grid reads
78.3 uVrms (signoff sim). The wider buffer pair took 0.15 uVrms off.

51. Buffer margin read without the inverting input's load
---------------------------------------------------------

The buffer_loop bench broke the loop at the inverting input with 1 TH to the output and 1 F to the
test source, so the test source drove that gate and the output never carried its capacitance. With
one 28u finger a side and its well on the tail that load was small and partly bootstrapped. The
wells on VDD and the second finger (entry 50) put about 1.5 pF of gate-to-well capacitance on the
output beside the 2 pF sampling capacitor, while the Miller capacitor (2.0 pF) and the nulling
resistor (2.9 MOhm at typical) kept the values sized for the old load. The old break still read 67.2
degrees at fast.

The bench now breaks the wire from the output to the inverting input by Middlebrook's double
injection and reads the input at the corner's vcm and 75 mV either side. On the cells of f4a6113 it
reads 54.5 degrees loaded at slow_bcs 1.1 V 70 C and 55.2 degrees at fast 0.9 V 70 C, below 60 at
five of the twenty points (signoff sim, schematic buffer).

A longer nulling resistor was tried first. At 1200 um the unloaded margin fell to 30 degrees at
fast_wcs 0 C 1.1 V, where the zero held the unloaded gain flat near 0 dB up to the mirror's pole,
and with a 42u Miller capacitor a resistor of 1000 um still left 52 degrees there. Raising the
Miller capacitor alone gave 60.1 degrees loaded at 39u and 66.1 at 42u. The cell now has a 44u/44u
Miller capacitor (2.9 pF) and an 850 um resistor (2.75 MOhm at typical), which read 68.3 degrees
loaded and 80.2 unloaded at worst, both at slow_bcs 0.9 V 70 C (signoff sim at the twenty points,
schematic buffer). The unloaded margin at fast_wcs 0 C 1.1 V falls to 61 degrees with a 950 um
resistor, so the resistor keeps about 10% below that edge. The loaded loop now crosses unity at
16.6 kHz (slow_bcs 0.9 V 70 C) to 27.5 kHz, against 21.9 kHz to 33.1 kHz before, read from the same
runs' loop gain on a 50-point-a-decade grid. That is under the 20 kHz that the plan gives for
settling, and settle_full still reads at most 0.0082% at the twenty points (signoff sim).

The CI run of f9f0283 reads buffer_pm at 69.0 degrees at worst (fast), buffer_pm_range at 68.3 to
88.2 degrees and settling_full at 0.0018% to 0.0082%. The planted slow buffer moves settling_full
to 0.139% to 0.958% over the twenty points in the same run.
