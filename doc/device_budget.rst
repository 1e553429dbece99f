Device budget
=============

1. Device tables
----------------

The bulk-driven input pairs and the unit mirrors are sized from tables of the kit's sg13_lv devices.
For every corner, length and bias the tables hold the drain current per square, gm/ID, eta
(g_mb/g_m), the model's Vt, an inversion-coefficient hint and the Early voltage at V_DS = 0.2 V and
0.4 V. The sweep covers a forward source-bulk bias from -0.3 V to 0.4 V, V_GS from 0.1 V to 0.7 V,
lengths of 1 um to 40 um and the corners tt 27 C, ss 0 C and ff 70 C, with tt at 0 C and 70 C added
for the temperature trend. Further tables hold the unit mirror devices at 10 nA and the current out of
the PMOS bulk terminal against forward bias. PMOS voltages are given as magnitudes, and each table
states its sign convention in its header.

The model card is specified up to L = 10 um, so values at 20 um and 40 um are extrapolated by the
model. The bulk current contains only the source and drain junctions of the MOS model. The n-well to
substrate junction and the vertical PNP that it forms are not in the model, so part of a real forward
current flows from the source to the substrate instead of out of the well.

2. Budget recheck
-----------------

The budgets of the architecture (section 5, Budgets) assumed eta = 0.13. The table below gives the
device values that replace that assumption. Unless a row says otherwise, the input device is a PMOS of
L = 20 um and W/L = 0.1 to 1 carrying 25 nA at V_SD = 0.2 V, and V_SB is the forward bias of its
source-well junction (source above the well). All figures are schematic-level model values.

.. list-table::
   :header-rows: 1
   :widths: 14 16 38 32

   * - Item
     - Plan
     - Table value
     - Consequence
   * - 1. eta of the input PMOS
     - 0.13 at every corner
     - At V_SB = 0 / 0.15 / 0.25 V: tt 0.19 / 0.21 / 0.22 to 0.23, ss 0 C 0.18 to 0.19 / 0.20 /
       0.21 to 0.22, ff 70 C 0.20 / 0.22 to 0.23 / 0.24 to 0.25. Lowest 0.183 (ss 0 C, V_SB = 0,
       W/L = 0.1).
     - eta is 40% to 90% above the plan, which helps every budget that scales with it (rows 6 and 7).
       eta rises by 0.03 to 0.05 from V_SB = 0 to 0.25 V, so V_SB must stay constant over the input
       range to hold the gain flat.
   * - 2. V_SG for 25 nA at ss 0 C
     - The gate follows the source at a fixed V_SG (rule 5)
     - W/L = 1: 0.362 / 0.334 / 0.313 V at V_SB = 0 / 0.15 / 0.25 V. W/L = 0.1: 0.452 / 0.424 /
       0.403 V.
     - At an input of 0.25 V and V_SB = 0.15 V the gate must sit at 0.07 V (W/L = 1) or -0.02 V
       (W/L = 0.1). Rule 5 fails at the slow corner (section 3).
   * - 3. Bulk current at 70 C
     - About 1 pA at 0.25 V, three decades under the specification's 2 nA (rule 1)
     - Per um of width with both junctions forward: 15 to 17 pA at 0.25 V, 36 to 42 pA at 0.30 V,
       2.5 to 3.0 pA at 0.15 V, highest at ff. The source junction alone gives about half. A 10 um
       device at tt 27 C gives 3.4 pA at 0.25 V.
     - The 2 nA row allows a total input-device width per input pin of 115 um at 0.25 V and 48 um at
       0.30 V (ff 70 C). A tenfold margin allows 11.5 um and 4.8 um, or 68 um if the DC forward bias
       is held to 0.15 V. The three-decade margin of rule 1 cannot be kept.
   * - 4. gm/ID of the unit mirror devices at 10 nA
     - Loads and tails at gm/ID of 10 or less
     - PMOS w=0.3u l=20u: 14.5 (tt), 15.3 (ss 0 C), 13.3 (ff 70 C), at V_SG = 0.434 / 0.501 /
       0.349 V. NMOS w=0.15u l=40u: 12.9 / 13.7 / 11.6, at V_GS = 0.270 / 0.347 / 0.182 V.
     - The units run in moderate inversion. No unit of minimum width and up to 40 um length reaches
       gm/ID = 10 at 10 nA, so the loads' share of input noise power and offset is 1.3 to 1.5 times
       the plan's.
   * - 5. Early voltage at 10 nA, worst corner
     - 0.12 V across every current source (rule 2)
     - PMOS (w=0.3u) at L = 10 / 20 / 40 um: 3.0 / 1.5 / 0.6 V at V_DS = 0.15 V, 15 / 9.6 / 3.3 V at
       0.2 V, 33 / 47 / 48 V at 0.3 V. NMOS (w=0.15u): 2.8 / 1.6 / 0.7 V, 4.6 / 6.1 / 5.0 V and
       5.4 / 7.3 / 10 V.
     - At 0.15 V or less the units are at the edge of saturation. PMOS sources need 0.2 V, or 0.3 V
       for an Early voltage above 30 V. The NMOS stays at 10 V or less at every length, so a 20 nA
       NMOS load has g_ds of 2 nS or more and limits a unit's DC gain G/g_out to about 20.
   * - 6. Current for g_mb = 78 nS per input device
     - eta = 0.13, 65 nA per unit including linearisation
     - tt, V_SB = 0.15 V: 12.6 nA at IC = 0.1 (W/L = 0.71), 19.3 nA at IC = 1 (W/L = 0.096), 23.5 nA
       at IC = 2 (W/L = 0.062). On the PTAT current the IC = 1 device gives 74.4 nS at ss 0 C and
       83.0 nS at ff 70 C.
     - A pair at IC = 1 to 2 needs 39 nA to 47 nA, inside the allocation. Its W*L is only 38 um^2 at
       L = 20 um, far below the area that flicker noise needs, so linearity must come from
       degeneration rather than from the inversion level. g_mb moves by -4.6% and +6.4% over the
       corners, inside the 15% cutoff-spread target.
   * - 7. Noise and offset
     - Thermal 50 uVrms, flicker 35 uVrms, unit offset 2.2 mV, all at eta = 0.13
     - With eta = 0.21 (tt, V_SB = 0.15 V): thermal 39 uVrms, flicker 22 uVrms, unit offset 1.4 mV,
       at the same g_mb and gate area.
     - At fixed g_mb the thermal noise power scales as 1/eta, and flicker noise and offset voltage
       scale as 1/eta. The margin can be kept, or C can shrink to 0.62 of the plan (about 80 pF in
       all) at the plan's thermal noise.

3. Voltage plan at the slow corner
----------------------------------

The rules named here are those of the voltage plan in the architecture (section 4). At 0.9 V the input
range is 0.25 V to 0.65 V. Rule 5 holds V_SB constant, so the common source moves from 0.25 V + V_SB to
0.65 V + V_SB while the pair's drains stay at VCM = 0.30 V. The pair then has V_SB - 0.05 V across it
at the bottom of the range and the tail has 0.25 V - V_SB at the top. The two together never exceed
0.20 V, at any supply and any corner. With the 0.12 V of rule 2 across the tail the pair keeps 0.08 V,
about 3.4 U_T at 0 C, and the unit devices need about 0.2 V to act as current sources at all (row 5).
Direct drain outputs at VCM = 0.30 V therefore cannot meet rules 2 and 3 together, and the folded
output that rule 3 allows for this case is needed.

The slow corner breaks rule 5 as well. At an input of 0.25 V and V_SB = 0.15 V the common source is at
0.40 V, so the gate must sit at 0.07 V (W/L = 1) or -0.02 V (W/L = 0.1), where no level-shift sink can
hold it. A gate 0.12 V above VSS needs V_SB of about 0.20 V with W/L = 1 and more than 0.25 V with
W/L = 0.1, and at V_SB = 0.20 V the tail keeps only 0.05 V at the top of the range. Forward bias at
that level also uses up most of the bulk-current margin of row 3.

4. Source of the figures
------------------------

Every figure above comes from two commands run in the project root. The first runs 24 ngspice batch
decks (gm/ID sweeps of both devices at five corners, the unit devices at five corners and the PMOS bulk
junction at nine corner and temperature pairs) and writes the tables. The second reads the tables and
prints the figures.

.. code-block:: sh

   python3 tables/sweep.py --out tables
   python3 tables/budget.py

Rows 1, 2, 6 and 7 come from the PMOS gm/ID table (printed lines ``pair_*``, ``gmb78_*``,
``scale_eta`` and the three scaled budget lines), row 3 from the bulk-junction table (``bulk_*``), and
rows 4 and 5 from the unit-device table (``unit_*`` and ``va_*``). The 27 C figure of row 3 is read
from the bulk-junction table directly.
