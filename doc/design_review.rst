Design review
=============

1. Findings on the plan
-----------------------

The plan was reviewed by reading it against the specification before any circuit existed. Each
finding below gives the failing case in short, its severity, what the circuit does about it now,
and the run that covers it. Figures are from the schematic at the typical corner unless a row says
otherwise, and name the sign-off bench that made them.

.. list-table::
   :header-rows: 1
   :widths: 7 30 9 32 22

   * - Id
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - DR-1
     - A plain weak-inversion bulk-driven unit gives HD3 of -29 dB to -40 dB at 150 mV peak, and the
       ladder adds the units' distortion.
     - blocker
     - Each core is a multi-tanh doublet of two sub-pairs at 5:1 and 1:5 finger ratios. The ratio
       and the V_SB were set by a unit-level sweep with the outputs swinging (-60 dB to -66 dB per
       unit at 0.25 V of V_SB).
     - thd row (thd bench, -45.1 dB); unit bench (HD3 of one unit at 150 mV peak)
   * - DR-2
     - The budgets assumed eta of 0.2 to 0.4, then 0.13; the kit's value decides current, noise and
       offset.
     - major
     - Device tables over V_SB, three corners and five lengths are in tables/, and the budgets were
       rechecked against them (eta 0.18 to 0.25).
     - tables/sweep.py and its tests; Device budget, section 2
   * - DR-3
     - The noise budget counted only the pairs with unit weights and missed the 80 uV row.
     - major
     - Loads and tails near strong inversion with large area, input fingers of 1000 um^2 a side,
       buffers near 10 uVrms each, C = 20.3 pF per unit of G/wc.
     - noise row (noise bench, 64.2 uVrms)
   * - DR-4
     - The offset budget counted only the pairs and missed the 5 mV row.
     - major
     - Loads of 450 um^2 directly on the outputs, no fold, tails of 120 um^2, CM steering cut to a
       tenth of each load.
     - offset row (offset bench, sigma 2.71 mV over 30 samples)
   * - DR-5
     - A gate-driven CM sensor cannot follow the input range at 0.9 V, so the input gm drifts.
     - major
     - Every unit drives its gate from its own sources through two PMOS diodes, which hold V_SG and
       so V_SB constant. The input units run at less V_SB than the others for headroom.
     - icmr rows (icmr bench); the top of the range is still open (section 2, case 1)
   * - DR-6
     - Floating capacitors add no CM capacitance, so the CM loop has no dominant pole.
     - blocker
     - Current-mode cmfb output into a diode, 2 nA of steering a unit, 2 pF a side to VSS at X1,
       measured with double injection in normal mode and in all eleven test states.
     - cmfb_pm row (cmfb_loop bench, 51.5 degrees at tt, 81.4 degrees at slow); fast is open, in
       signoff/pending
   * - DR-7
     - The reference for the test readout came from the same node as the readout.
     - major
     - The direct offset is the unit's own input voltage less its residual current over G, read from
       the schematic devices of the unit.
     - testmode row (testmode bench, worst unit 0.123 mV in 8 samples); in signoff/pending because
       two samples stopped in d_cosim
   * - DR-8
     - A wait of six time constants leaves 5.8% of the step in a coupling unit's state.
     - major
     - 15 ms in each state.
     - testmode row
   * - DR-9
     - TEN only sampled on TCK could leave the IP in a test state after power-up.
     - major
     - TEN low clears the state asynchronously and forces the normal word combinationally.
     - seq_bench row (seq_tb bench, case with TEN low, no TCK and an unknown state); chain row from
       power-up with TCK never toggling
   * - DR-10
     - bulk_na as a signed pin current would fail by its sign and look like a missing prefix.
     - major
     - The bench prints the largest magnitude in nA, lists it in as_printed and prints vsb_max_v
       beside it.
     - icmr_bulk row (icmr bench, 0.37 nA worst, slow corner at 70 C)
   * - DR-11
     - Thirty test-mode samples would use most of CI's time.
     - minor
     - Ten samples with a static 2 pF load. CPU time per simulated ms is recorded in the README.
     - README, section 3
   * - DR-12
     - The kit's cap_cmim has no bottom plate, so schematic runs understate node capacitance.
     - minor
     - Estimated bottom-plate, wiring and n-well capacitance as cap_cmim to VSS in filter, gm_core,
       bias, testbus and buffer.
     - pending: extracted-core runs come with the drawn core
   * - DR-13
     - A Miller buffer without a nulling resistor has 52 degrees of margin.
     - minor
     - Kit rhigh nulling resistor of 2.75 MOhm at typical beside a 2.9 pF Miller capacitor.
     - buffer_pm row (buffer_loop bench, 82.8 degrees at tt)

2. Cases of the second review
-----------------------------

A second reading of the plan raised three more cases. Each was checked by the shortest run that
shows it.

.. list-table::
   :header-rows: 1
   :widths: 7 30 9 32 22

   * - Case
     - Failing case
     - Severity
     - Result and fix
     - Covered by
   * - 1
     - At 0.9 V and the slow corner the input units cannot hold V_SB constant from 0.25 V to
       VDD - 0.25 V, because the tail and the gate both run out of room.
     - major
     - Held. The input units run at about 0.16 V of V_SB against 0.23 V elsewhere, which keeps the
       low end at tt (0.225 V), but their tails leave saturation near the top of the range, and at
       slow the low end fails too. Still open.
     - icmr_high and icmr_gain rows, in signoff/pending
   * - 2
     - The gain budget leaves out the output conductance of ten uncascoded units.
     - major
     - Held, and worse than the case assumed. The kit's lv NMOS has an Early voltage near 9 V even
       at 300 um, so G/go is about 15. The pairs keep 0.23 V of V_SD and the input units run 20%
       above the others, which cancels the loss at tt and slow. At fast, where off-state leakage
       also lowers the node CM, the chain bench reads -6.4 dB.
     - function_tt row (chain bench, -0.24 dB); function row at fast (-6.4 dB), in signoff/pending
   * - 3
     - The test-mode reference read the residual current from the loads only.
     - major
     - Held. The residual is the pair's drain currents into each output less the load and steering
       currents out of it, read from the schematic devices.
     - testmode row (testmode bench)

3. Findings on the first circuit
--------------------------------

A review of the first circuit raised four findings, DR-14 to DR-17. Each was fixed as the table
states and is covered by the run named. Figures are from ``signoff sim`` runs of one bench with
gm_core extracted, unless a row says schematic.

.. list-table::
   :header-rows: 1
   :widths: 7 30 9 32 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-14
     - An input unit with direct drains needs about 0.22 V in the sum of its pair's V_SD at an
       input of 0.25 V and its tail's at VDD - 0.25 V, which is only 0.5 V - VCM.
     - blocker
     - U1a and U1b are gm_input cells: NMOS fold sinks (two 1.5u/300u a side at two tails),
       cascodes on a long-diode gate, PMOS output sources of 0.95 tail, and a V_SB of about 0.1 V.
     - unit bench at slow, input CM 0.25 V to 0.65 V: pair_vsd_min_v 0.235 V, tail_vsd_min_v
       0.145 V. icmr rows at tt, slow and fast (icmr_low 0.20 V, icmr_high 0.20 V, icmr_gain
       0.62 dB worst)
   * - DR-15
     - The NMOS-diode VCM follows the loads' threshold and fell to 0.22 V at fast, where the loads
       lost their Early voltage.
     - blocker
     - vcm_ref, four stacked weak-inversion self-cascode cells fed from IBIAS, a PTAT voltage that
       follows the loads' knee (0.20 V at 0 C, 0.27 V at 70 C).
     - unit bench: vcm_v 0.354 / 0.385 / 0.437 V and termination G/g_out 36.0 / 36.8 / 35.6 (slow,
       tt, fast); vcm bench and crossings run. The chain bench's lowest node under its tone
       (load_vds_min_v) is 0.310 V at tt, 0.419 V at fast and 0.279 V at slow, 1 mV short of the
       0.28 V the plan asks for there
   * - DR-16
     - Off lv NMOS gate switches with a bias across them drained vbl and the cmc lines at ff 70 C,
       so the test states' CM loops had no gain.
     - blocker
     - Each unit biases its loads from a tail-into-load leg and its CM steering from a PMOS diode
       of its own fed by a mirror of cmc, every leg cut by a PMOS enable. Steering is by PMOS
       sources, and no NMOS switch touches a shared line.
     - cmfb_loop at tt, slow and fast in normal mode and every test state: 52.8 / 58.2 / 60.6
       degrees
   * - DR-17
     - The settling bench's long track shared the output with the short one, so a slow buffer
       still passed.
     - major
     - ADC B tracks alone and opens before the compared sample's reset, and the post refuses an
       overlapping record. The planted fault draws the buffer's second-stage source as one unit.
     - settling row; fault settling_slow_buffer (1.31% at tt against 0.014% clean, schematic,
       first circuit)

4. Review of the revised cells
------------------------------

The revised unit, input unit, bias cell, cmfb and vcm_ref were read against the specification and
the plan by a reviewer with no part in them, on the cells as they stood before the CM capacitors,
the fold's final ratios and the test-state fixes went in. Its runs were schematic. The table
gives each finding and what the current cells do about it.

.. list-table::
   :header-rows: 1
   :widths: 7 30 9 32 22

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - DR-18
     - At slow the gain fell by 4 dB at the top of the input range, because the fold sinks were a
       fixed copy while the tail lost current, and cmfb1 ran out of steering.
     - blocker
     - Fixed. The sinks copy one tail into one sink device, the sources are 0.95 of a tail and the
       input units steer twice the others' current, which centres cmfb1 at tt and keeps it in range
       at slow and fast. The icmr deck clamps an inverted point to -180 dB instead of stopping.
     - icmr at tt, slow and fast (0.62 / 0.53 / 0.42 dB). ss 0.9 V 70 C still misses (2.3 dB), in
       signoff/pending
   * - DR-19
     - The CM loops had 36 degrees at X1 and 37 to 39 degrees at X4 in normal mode, with the
       steering diodes' poles near 10 kHz to 20 kHz.
     - blocker
     - Fixed. X1 carries 5 pF a side to VSS, X4 1 pF and X2 and X3 0.5 pF, with the floating
       capacitors trimmed by half the grounded value.
     - cmfb_loop: 52.8 / 58.2 / 60.6 degrees (tt, slow, fast); crossings: 49.8 degrees worst at
       ff 0.9 V 0 C
   * - DR-20
     - In a disabled unit the level-shift diodes' drain junctions pull the floating common sources
       to about VDD - 0.35 V, which forward-biases the input devices into the nodes' wells. At ff
       70 C each well pin pushes out 0.8 nA (15 pA at tt), and the test-state CM loops keep a loop
       gain of only 1.4 to 6.2.
     - major
     - Not fixed. Two variants (PMOS switches from g to the sources, and wells on VDD) broke
       normal operation or leaked more. At tt, where the test-mode row is judged, the current is
       15 pA a pin and common to both sides of a node.
     - testmode row at tt; cmfb_loop in the test states at fast (95 to 133 degrees at low loop
       gain)
   * - DR-21
     - Gate tunnelling of the lv PMOS tails loads vbt and vbti, 20% and 27% of their feed at ff in
       normal mode and more in the test states, where a unit under test runs about 17% below its
       normal current.
     - major
     - Partly covered. Every bench includes it, so the passband gain at fast (-0.2 dB) is measured
       with it, and the test-mode post prints the most that a G 20% off can move err_mv
       (g_bound_mv). Legs of each unit's own for the tails are not built.
     - ac at fast; testmode post (g_bound_mv). The NMOS version of the same effect on the fold
       sinks' gate is failure 18
   * - DR-22
     - cmfb_loop could not find the operating points of the test states at tt and slow.
     - major
     - Fixed. The state index is a parameter, and that deck shunts every node with 10 pS.
     - cmfb_loop at tt and slow (failure 21)

The reviewer found sound, on the schematic: the supply (1.15 uA before the fold's final ratios),
noise, offset, bulk current at both temperatures, the cutoff at the three corners and two
crossings, unit G/g_out of 27 or more at five corners, and the control decoding of every state.
It did not check anything extracted, THD, the test mode, the chain or settling, the buffer, the
bus, the vcm bench, three of the crossings or the supply in test states.

5. Changes since the plan's review
----------------------------------

The first circuit departed from the reviewed plan in six ways, none of which had an independent
review: the doublet core, separate tail, load and level-shift biases for the input units, the node
CM reference taken from an NMOS diode, the control word widened to 28 bits to park idle nodes,
insw kept closed in the states U2 to U9, and unit loads disabled at their gates. The separate load
biases and the disabling at the gates went with DR-16, and the NMOS-diode reference with DR-15. The revised unit, input unit,
bias cell, cmfb and vcm_ref had the review of section 4. The doublet core, the 28-bit word and the
parking have still had none.

6. Review of the signed-off circuit and of the revised plan
------------------------------------------------------------

The circuit of commit a61def0 was read against the specification over its whole supply and
temperature range, and the plan revised for it was read again by a fresh reviewer. Those findings
(DR-23 to DR-34) and the fixes in the plan are those of the Leawell design review, sections 4 and 5.
The table gives what the circuit does about each now and the row that covers it. Rows marked
pending stand in signoff/pending with their figures.

.. list-table::
   :header-rows: 1
   :widths: 7 30 9 32 22

   * - Id
     - Failing case
     - Severity
     - What the circuit does
     - Covered by
   * - DR-23
     - The internal units' forward V_SB came from a density ratio and was PTAT (0.244 V at tt 70 C,
       0.274 V at ss 70 C), so their wells loaded X2 and X3 at 70 C and the 10 Hz gain fell by up
       to 1.8 dB.
     - blocker
     - Fixed. A replica of half an internal unit in the bias cell holds its wells a self-cascode
       stack below its common source, and every unit's level-shift sink copies the replica's
       diode current finger for finger, so every unit takes the replica's V_SB. A PMOS junction
       clamp on the replica's well pulls the stack down as the junction current rises, so V_SB
       falls from about 0.21 V at 0 C to about 0.18 V at 70 C instead of rising.
     - vsb_internal and vsb_internal_hot rows (icmr bench); icmr rows at 20 points; junction_margin
   * - DR-24
     - The lock judged the cutoff at three corners, not at the passives' crossings, where it spans
       169.1 Hz to 318.5 Hz.
     - major
     - The lock now has five corners and judges the cutoff and the input-range rows at both supplies
       and both temperatures. The replica-held V_SB narrowed the spread, and with the tails copied
       from whole units and the node capacitors retrimmed the cutoff holds at all 20 points. The
       terms of the spread are in the design failures, entry 44.
     - cutoff row at 20 points; make spread
   * - DR-25
     - Supply current over the range reached 1.63 uA to 1.66 uA at ss 70 C.
     - major
     - Fixed. Every bias copy is now whole reference units and whole NMOS fingers, since the
       narrow width ratios had run the tails near 22 nA instead of 25 nA and spread with process.
       The tails run at 18.3 nA and the input units' at 25 nA, the node capacitors shrank by about
       10%, and the own row supply_range holds 1.48 uA, 20 nA below the limit for the sequencer's
       leakage.
     - supply_range row (supply bench, five corners, four range ends)
   * - DR-26
     - A disabled unit pulled its gate to VDD, so its level-shift diode and then its fingers
       forward-biased into the node wells (0.70 nA a well at ff 1.1 V 70 C).
     - major
     - Fixed. A disabled core's common sources are parked on vcm by NMOS switches held at
       V_GS = -vcm in normal mode, a PMOS ties its gate to them and its level-shift sink is lifted
       to VDD. A disabled input unit parks its common sources and fold nodes on its own wells
       through PMOS switches.
     - state_leak row (states bench, every corner, 70 C, both supplies, both pin cases)
   * - DR-27
     - An open input switch leaked the pin's level into X1's loop in states U1a and U1b (-4.3 mV of
       readout at tt 70 C with INN at VSS).
     - major
     - Open, with DR-32.
     - signoff/pending (insw_tswitch)
   * - DR-28
     - A test-mode sample took 10 to 50 minutes, with two thirds of its time steps at power-up and
       at the TCK edges.
     - major
     - Fixed. The sequencer's bridges and TCK get 1 us edges in the long benches, the power-up has a
       short breakpoint grid only where the legs switch on, and the test-mode deck no longer sets
       abstol to 1e-14, which had made Newton fail on every step over about 50 ns after some TCK
       edges (samples 5 and 7). A sample now takes about 4700 time points.
     - testmode_points and chain_points rows
   * - DR-29
     - The sequencer is timed at the Liberty corners (1.08 V to 1.32 V), not at the IP's supply.
     - minor
     - Open. The datasheet says so; a transistor-level run of the routed sequencer is not built.
     - signoff/pending (seq_transistor_run)
   * - DR-30
     - A ten-times junction margin does not fit direct drains.
     - blocker
     - As the plan says: three times binding, ten times printed. The clamp is a junction of the
       same devices, so the bench scales it and the replicas with the fingers; the fingers alone
       scaled three times are printed beside it.
     - junction_margin row; junction_margin_x10 (stretch)
   * - DR-31
     - The cutoff budget did not close over the 20 points.
     - major
     - Measured term by term (make spread). See the design failures, entry 44.
     - cutoff row at 20 points; make spread
   * - DR-32
     - A pin at a rail reached X1 through the open feedback gates of U1 in states U2 to U4, and the
       disabled U1a and U1b had their wells on the pin.
     - major
     - Open. A T-switch (pin side closed in normal operation only, unit side on ctl17, midpoint
       on vcm in every test state, driven from ctl23 so that the control word stays) was built and
       held the readout within 84 uV with INN at VSS, but it left several test states' CM loops
       with no loop gain at slow and slow_bcs and sagged vcm through its off pin-side gate
       (section 8), so it was taken out (design failures, entry 46).
     - signoff/pending (insw_tswitch)
   * - DR-33
     - function and settling were judged at three of the five corners.
     - major
     - Both rows run at all five corners as locked.
     - function, settling
   * - DR-34
     - The input units' V_SB could not follow a junction-referred shift.
     - major
     - The input units have a replica of their own on vlsi with a shallower stack, about 0.1 V at
       mid-range. Over the input range their V_SB still spans about 0.08 V to 0.15 V, because the
       unit's own level-shift sink leaves saturation at the bottom of the range (pending).
     - vsb_input row (pending)

7. Review of the replica level shift and the parked cores
----------------------------------------------------------

The replica-biased level shift and the parked disabled cores changed a block's topology, so they
were read by one reviewer who had no part in them, before the bias copies were redrawn from whole
units. The reviewer read the cells and benches and ran signoff sim of the benches and operating
points of copies of the states deck, all with gm_core extracted and no mismatch.

.. list-table::
   :header-rows: 1
   :widths: 7 30 9 32 22

   * - Id
     - Failing case
     - Severity
     - What the circuit does
     - Covered by
   * - DR-35
     - The input switch was still one gate a pin. With INN at VSS and INP at mid-supply, the
       readout moved by +0.67 mV (U1a, U1b), +0.83 mV (U2) and -0.82 mV (U4) at tt 27 C, and at
       ff 1.1 V 70 C the disabled U1a and U1b, their sources parked and their wells at 0 V, drew
       6.8 nA through INN and pulled vcm from 0.437 V to 0.327 V. With mid-supply pins, U1a and
       U1b's wells sat 0.15 V above their parked sources and drew 17.1 pA.
     - blocker
     - Open. The T-switch of DR-32 was built and taken out. With both pins at mid-supply the
       disabled U1a and U1b now park their sources on their own wells, and state_leak holds.
     - state_leak row (pins at mid-supply); signoff/pending (insw_tswitch)
   * - DR-36
     - The clamp lowers the internal units' V_SB from 0.214 V at tt 27 C to 0.189 V at tt 70 C,
       and with it the pairs' V_SD at the nodes' peaks. The thd bench reads -30.5 dB at tt 70 C,
       and no row judged it.
     - major
     - Open. The own row thd_range reads THD at 0 C and 70 C and is pending. A higher V_SB at
       70 C costs junction_margin, which has about 0.1 dB left, so the two conflict with direct
       drains (DR-30).
     - thd_range row (pending)
   * - DR-37
     - junction_margin passes because the bench scales the replicas' and the clamp's junctions with
       the fingers'. With the fingers alone scaled, the 10 Hz gain read -1.24 dB at slow 70 C
       1.1 V.
     - major
     - Kept as built, because the plan asks for every bulk-driven device's junction current taken
       three times, and the clamp and the fingers share the gate-edge Shockley-Read-Hall term that
       carries almost all of the fingers' current (kit notes, section 2.19). The fingers-alone
       gains are printed beside the row (gain_x3_fingers_db, gain_x10_fingers_db), so a reader can
       see the other case.
     - junction_margin row; the fingers-alone figures of the junction bench
   * - DR-38
     - The input replica's first stack feed kept 0.098 V at ss 0 C 0.9 V, below the 0.12 V of
       rule 2, and the input units ran 14 mV above their replica.
     - minor
     - Not read again after the bias copies were redrawn. It adds to the input units' V_SB spread,
       which is pending for its own cause.
     - vsb_input row (pending)
   * - DR-39
     - The disabled input units' parked fold nodes drew 0.42 nA a device from vcm at ff 70 C 0.9 V
       in state U2, and vcm fell from 0.436 V to 0.374 V.
     - minor
     - A disabled input unit now parks its sources and fold nodes on its own wells instead of vcm.
       vcm in the test states was not read again.
     - states bench (well currents); testmode row at tt

8. Review of the input T-switch
-------------------------------

The T-switch, since taken out (DR-32), changed insw's topology as the plan's section 6 asks, so it
was read by a second reviewer who had no part in it. The findings stay here for the next T-switch. The reviewer ran signoff sim of the icmr, noise, thd, testmode
(two samples) and states benches and probe copies of the states deck, all with gm_core extracted,
and found the input range at the slow corner, the noise, the THD and the test-mode readout as
before, the pins cut off in every test state, and U1a and U1b's wells on vcm to 70 uV in Z and U2
to U9. The findings are below.

.. list-table::
   :header-rows: 1
   :widths: 7 30 9 32 22

   * - Id
     - Failing case
     - Severity
     - What the circuit does
     - Covered by
   * - DR-40
     - With INN at VSS in a test state, the pin-side NMOS of insw is off at V_GS = 0 with vcm
       across it (rule 6). It draws 2.2 nA out of vcm through the park gate at ff 0.9 V 70 C, and
       vcm, fed by 5 nA, falls by 42 mV to 49 mV (34 mV to 40 mV at 1.1 V). The readout moves by
       2.5 uV only, because Z and the unit states sag alike.
     - major
     - Taken out with the T-switch. A longer or stacked device leaks 0.7 nA to 1.0 nA still, so
       the next midpoint needs a stiffer parking level than vcm_ref's output.
     - signoff/pending (insw_tswitch)
   * - DR-41
     - In normal mode with a pin at VSS (an electrode lead-off, outside the input range), the park
       gate joins the pin-driven midpoint to vcm at V_GS = 0, and vcm falls from 0.435 V to 0.392 V
       at ff 0.9 V 70 C.
     - minor
     - Taken out with the T-switch.
     - signoff/pending (insw_tswitch)
   * - DR-42
     - vcm depends on the test state with both pins at mid-supply: 0.435 V in Z, 0.390 V in U1a and
       0.363 V in U2 at ff 0.9 V 70 C, and X1 sits 41 mV above vcm in U1a.
     - minor
     - Open. The cause was not found; the parked nodes' off loads drain vcm (DR-39).
     - testmode row at tt
   * - DR-43
     - testmode_points rose from about 4770 to about 4850 with the T-switch (tt, two samples), 3%
       below the row's 5000.
     - minor
     - Gone with the T-switch; the CI run of 01c7890, with it, read at most 4850 points.
     - testmode_points row

9. Review of the buffers' input wells
-------------------------------------

Moving the buffer pair's wells from the tail to VDD changes a block's voltage plan, so the change
was read by a reviewer who had no part in it. The reviewer ran signoff sim on a copy with gm_core
extracted: buffer_loop over 0.10 V to 0.60 V of input at the twenty points, ac at the twenty
points, supply at slow and fast, cmfb_loop at tt and slow_bcs, chain at slow and fast, settle_full
at three points, testmode (two samples), thd at tt, and operating points in normal mode and the
test states Z, U2 and U9. No blocker or major fault was found. The buffer's tail keeps 0.127 V at
full scale at the slow corner and 0.9 V, and the pair's gate current is at most 24 pA. The review's
loaded margin of 66.5 degrees came from the bench's old loop break, which left the inverting input's
load off the output (DR-52). The offset row, testmode samples 3 to 10, model_cutoff, icmr,
junction, states and bus were not run in the review, and the sign-off run judges them.

.. list-table::
   :header-rows: 1
   :widths: 7 30 9 32 22

   * - Id
     - Failing case
     - Severity
     - What the circuit does
     - Covered by
   * - DR-49
     - At a full-scale input, the ADC's reset capacitor dipped the buffer's tail, whose wells kicked
       X4 by 39 mV, leaving outputs up to 0.24% high.
     - major
     - Wells on VDD, two 28u/14u fingers a side (design failures, entry 50).
     - settling_full row
   * - DR-50
     - The pair's gate-to-well capacitance, 1.4 pF to 1.6 pF a buffer, now couples VDD into X4.
     - minor
     - Not measured. No row covers supply rejection.
     - none
   * - DR-51
     - settling_full runs twenty transients of about a minute each on every sign-off run.
     - minor
     - Four tracks a level, and the settle_full_points row holds the run's time points.
     - settle_full_points row
   * - DR-52
     - The loop break left the inverting gate's 1.5 pF off the output and hid a 54.5-degree loaded
       margin.
     - major
     - Double injection, and a 2.9 pF Miller capacitor with an 850 um resistor (design failures,
       entry 51).
     - buffer_pm_range row
