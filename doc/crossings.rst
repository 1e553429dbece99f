Crossings
=========

1. Corners
----------

The crossings are the pairings of process, supply, temperature and passives that the
specification's ranges allow beyond the three sign-off corners. They are defined in
flow/crossings.toml, outside signoff/, and ``make crossings`` runs each block's shortest bench at
all six. The figures below come from the run of ``make crossings`` on commit cd6ef79, whose circuit
is the one signed off here, with gm_core extracted and the other blocks schematic. The table lists
the six crossings.

.. list-table::
   :header-rows: 1

   * - Name
     - Process
     - VDD
     - Temperature
     - Passives
   * - slow_hot
     - ss
     - 0.9 V
     - 70 C
     - wcs
   * - slow_high
     - ss
     - 1.1 V
     - 0 C
     - wcs
   * - fast_low
     - ff
     - 0.9 V
     - 70 C
     - bcs
   * - fast_low_cold
     - ff
     - 0.9 V
     - 0 C
     - bcs
   * - slow_bcs
     - ss
     - 0.9 V
     - 0 C
     - bcs
   * - fast_wcs
     - ff
     - 1.1 V
     - 70 C
     - wcs

2. Filter and input range
-------------------------

The next table gives the ac and icmr benches' figures. The limits are the specification's, as in
the rows cutoff (187.5 Hz to 312.5 Hz), icmr_low and icmr_high (at most 0.25 V), icmr_gain (at
most 1 dB) and icmr_bulk (at most 2 nA, worst of 0 C and 70 C). The 10 Hz gain has no row of its
own at the crossings and is given for reference.

.. list-table::
   :header-rows: 1

   * - Crossing
     - f3db_hz
     - g10 (dB)
     - cm_low_v
     - cm_headroom_v
     - gain_dev_db
     - bulk_na
     - vsb_max_v
   * - slow_hot
     - 257.0
     - -1.60
     - 0.9 (missed)
     - 0.9 (missed)
     - 2.52 (missed)
     - 0.35
     - 0.275
   * - slow_high
     - 261.7
     - 0.17
     - 0.125
     - 0.20
     - 0.49
     - 0.40
     - 0.257
   * - fast_low
     - 223.3
     - -0.32
     - 0.175
     - 0.20
     - 0.46
     - 0.078
     - 0.183
   * - fast_low_cold
     - 203.3
     - 0.01
     - 0
     - 0.125
     - 0.34
     - 0.027
     - 0.142
   * - slow_bcs
     - 302.9
     - 0.15
     - 0.125
     - 0.20
     - 0.46
     - 0.35
     - 0.252
   * - fast_wcs
     - 192.6
     - -0.34
     - 0.15
     - 0.20
     - 0.54
     - 0.20
     - 0.191

The bulk column is the worst of the 0 C and 70 C runs that icmr_bulk asks for (0.40 nA at slow_high
and 70 C). At slow_hot the internal units' forward V_SB reaches 0.27 V, and their wells' junction
conductance loads X2 and X3, so the passband sits 1.6 dB low and no input common mode holds the
1 dB band. This stays open in signoff/pending, with the three attempts that were made (failure
28 in the design failures). The cutoff at fast_wcs was 185.4 Hz before the node capacitors were
scaled by 0.965.

3. Stability, bus and units
---------------------------

The stability benches, the bus and the unit bench gave the figures below. cmfb_pm is the worst
loop over normal mode and every test state (at least 45 degrees), buffer_pm the worse of the
buffer with and without its load (at least 60 degrees), and ron the largest test-bus
on-resistance over 0.1 V to VDD - 0.1 V (at most 1 MOhm).

.. list-table::
   :header-rows: 1

   * - Crossing
     - cmfb pm (deg)
     - buffer pm (deg)
     - ron (kOhm)
     - unit G/g_out
     - unit HD3 (dB)
     - input pair V_SD min (V)
     - input tail V_SD min (V)
   * - slow_hot
     - 66.5
     - 82.2
     - 195
     - 42.8
     - -75.9
     - 0.168
     - 0.145
   * - slow_high
     - 58.6
     - 76.9
     - 105
     - 35.5
     - -62.8
     - 0.237
     - 0.144
   * - fast_low
     - 52.8
     - 64.9
     - 76
     - 33.3
     - -47.8
     - 0.112
     - 0.194
   * - fast_low_cold
     - 51.6
     - 67.9
     - 78
     - 26.6
     - -38.4
     - 0.165
     - 0.211
   * - slow_bcs
     - 55.0
     - 72.9
     - 300
     - 35.0
     - -62.9
     - 0.235
     - 0.144
   * - fast_wcs
     - 57.7
     - 80.8
     - 55
     - 35.0
     - -52.7
     - 0.126
     - 0.194

The unit columns are the termination unit's G/g_out and HD3 at 150 mV peak, and the input unit's
smallest pair and tail V_SD over an input common mode of 0.25 V to VDD - 0.25 V. No row reads the
unit bench. The termination unit's HD3 of -38.4 dB at fast_low_cold is the worst of all corners,
but the thd row is judged at tt only.

4. Common-mode reference
------------------------

The vcm bench gave vcm_v of 0.452 V (slow_hot), 0.355 V (slow_high), 0.434 V (fast_low), 0.344 V
(fast_low_cold), 0.355 V (slow_bcs) and 0.434 V (fast_wcs). Its margin over the loads' knee plus
0.08 V of swing is 63 mV at the least (fast_low_cold), and its headroom to VDD is 0.448 V at the
least (slow_hot).
