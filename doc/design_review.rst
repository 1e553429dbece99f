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
     - Kit rhigh nulling resistor of about 2.7 MOhm.
     - buffer_pm row (buffer_loop bench, 78.3 degrees at tt)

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

3. Changes since the review
---------------------------

The circuit departs from the reviewed plan in six ways, none of which has had an independent
review yet: the doublet core, separate tail, load and level-shift biases for the input units, the
node CM reference taken from an NMOS diode, the control word widened to 28 bits to park idle
nodes, insw kept closed in the states U2 to U9, and unit loads disabled at their gates.
