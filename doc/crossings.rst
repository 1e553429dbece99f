Crossings
=========

1. Corners
----------

The crossings are the pairings of process, supply, temperature and passives that the
specification's ranges allow beyond the three sign-off corners. They are defined in
flow/crossings.toml, outside signoff/, and ``make crossings`` runs each block's shortest bench at
all six. The figures below come from the run of ``make crossings`` on commit 217af5a, whose cells
are those of the CI run of the same commit, with gm_core extracted and the other blocks schematic.
The cutoff column comes from ``make crossings CROSSING_BENCHES="ac buffer_loop"`` on commit e931cb4,
whose buffers have their input wells on VDD, and the buffer_pm column from
``make crossings CROSSING_BENCHES="buffer_loop"`` on commit 1321208, whose bench keeps the
inverting input's load on the output.
The table lists the six crossings.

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

The ac and icmr benches follow their rows' points, so each crossing runs them at 0.9 V and 1.1 V and
at 0 C and 70 C, and only its process and passives matter. The four pairings of ss and ff with bcs
and wcs passives are therefore exactly the points that the locked corners slow, fast, slow_bcs and
fast_wcs judge in CI, and the figures agree with the CI run. The table gives the least and greatest
figure over each crossing's four points.

.. list-table::
   :header-rows: 1

   * - Process, passives
     - Crossings
     - cutoff (Hz)
     - cm_low_v
     - cm_headroom_v
     - gain_dev_db
     - bulk_na
     - internal V_SB (V)
     - input V_SB (V)
   * - ss, wcs
     - slow_hot, slow_high
     - 217.8 to 240.0
     - 0 to 0.175
     - 0.175 to 0.225
     - 0.57 to 0.59
     - 0.003 to 0.075
     - 0.188 to 0.202
     - 0.085 to 0.147
   * - ff, bcs
     - fast_low, fast_low_cold
     - 243.7 to 267.9
     - 0.10 to 0.20
     - 0.15 to 0.20
     - 0.52 to 0.90
     - 0.028 to 0.254
     - 0.168 to 0.199
     - 0.087 to 0.151
   * - ss, bcs
     - slow_bcs
     - 261.5 to 287.8
     - 0 to 0.175
     - 0.175 to 0.225
     - 0.57 to 0.59
     - 0.003 to 0.075
     - 0.188 to 0.202
     - 0.085 to 0.147
   * - ff, wcs
     - fast_wcs
     - 203.2 to 223.6
     - 0.10 to 0.20
     - 0.15 to 0.20
     - 0.52 to 0.91
     - 0.028 to 0.254
     - 0.168 to 0.199
     - 0.087 to 0.151

Every row of the specification holds at every crossing. The case that stayed open before, ss at
0.9 V and 70 C (-1.60 dB of passband and 2.52 dB of icmr_gain with the density-ratio level shift),
reads 0.59 dB now. The input units' V_SB leaves its own row's 0.09 V to 0.11 V band, as in CI
(pending).

3. Stability, bus and units
---------------------------

The stability benches, the bus and the unit bench run at each crossing's own supply and
temperature. cmfb_pm is the worst loop over normal mode and every test state (at least 45
degrees), buffer_pm the worse of the buffer with and without its load (at least 60 degrees), and
ron the largest test-bus on-resistance over 0.1 V to VDD - 0.1 V (at most 1 MOhm). The unit columns
are the termination unit's V_SB, G/g_out and HD3 at 150 mV peak, and the input unit's smallest
pair and tail V_SD over an input common mode of 0.25 V to VDD - 0.25 V.

.. list-table::
   :header-rows: 1

   * - Crossing
     - cmfb pm (deg)
     - buffer pm (deg)
     - ron (kOhm)
     - unit V_SB (V)
     - unit G/g_out
     - unit HD3 (dB)
     - input pair V_SD min (V)
     - input tail V_SD min (V)
   * - slow_hot
     - 60.2
     - 86.6
     - 195
     - 0.188
     - 34.0
     - -51.3
     - 0.166
     - 0.153
   * - slow_high
     - 57.2
     - 87.5
     - 105
     - 0.202
     - 32.1
     - -64.6
     - 0.232
     - 0.161
   * - fast_low
     - 53.7
     - 68.8
     - 76
     - 0.169
     - 30.8
     - -42.7
     - 0.156
     - 0.149
   * - fast_low_cold
     - 51.5
     - 74.9
     - 78
     - 0.193
     - 31.4
     - -73.3
     - 0.201
     - 0.153
   * - slow_bcs
     - 52.8
     - 74.9
     - 300
     - 0.202
     - 31.7
     - -65.7
     - 0.234
     - 0.152
   * - fast_wcs
     - 57.9
     - 87.0
     - 55
     - 0.176
     - 32.7
     - -45.5
     - 0.167
     - 0.153

No row reads the unit bench. The termination unit's HD3 is worst when hot (-42.7 dB at fast_low),
where the junction clamp has lowered V_SB and with it the pair's V_SD (design failures, entry 45).
The vcm bench reads vcm from 0.344 V (fast_low_cold) to 0.452 V (slow_hot).
