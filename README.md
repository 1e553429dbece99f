# Leawell

Leawell is a fourth-order, fully differential gm-C low-pass filter for the ECG channel of a
wearable patch chip. It has a 250 Hz cutoff, draws under 1.5 uA and runs from 0.9 V to 1.1 V and
from 0 C to 70 C on IHP SG13G2 with sg13_lv devices only. Its ten transconductors are bulk-driven
PMOS doublets, each input device in its own n-well, so the input common mode can reach far below
what a gate-driven pair needs. Two unity-gain buffers drive the 2 pF sampling capacitors of the
following ADC, and a test mode switches each transconductor into unity gain onto a bus so that a
production tester can read its offset.

## 1. Block diagram

```
 IBIAS --> bias --> vbt vbti vls vlsi (gate biases), vcm_ref --> vcm (PTAT CM reference)

 INP/INN --> insw --> U1a,U1b (folded) --> X1 <-- U2 (source termination)
                                  X1 --> U4 --> X2 --> U6 --> X3 --> U8 --> X4 <-- U9 (load termination)
                                  X1 <-- U3 --- X2 <-- U5 --- X3 <-- U7 --- X4
                                  cmfb1         cmfb2         cmfb3         cmfb4
 X1..X4 --> testbus --> BUS --+
                              +--> mux --> buffer P --> OUTP
 X4 --------------------------+--> mux --> buffer N --> OUTN
 TCK, TRST_N, TEN --> seq --> ctl[27:0] --> enables, feedback, insw, bus, parking, mux
```

The cells are hand-written SPICE subcircuits in cells/, one block a file: gm_core (the doublet,
also drawn by layout/gm_core.py), gm_unit (internal unit), gm_input (folded input unit), cmfb,
bias, vcm_ref, buffer, tgate, testbus, filter, leawell_core (the analog top) and leawell (the IP,
with the sequencer's d_cosim view in seq_cosim, built from rtl/seq.sv through Verilator).

## 2. Results

The table lists every row of the specification as locked, with the worst figure and where it
occurred. Figures are from benches with gm_core extracted and the other blocks schematic, and each
names its run. "CI" is the `signoff run` of .ci/run on a clean clone of commit bd0f6e8. The Python
model does not exist yet.

| Row | Limit | Worst figure | Where | Run | Status |
|---|---|---|---|---|---|
| cutoff | 187.5 Hz to 312.5 Hz | 230.0 Hz (tt 252.9 Hz, slow 251.8 Hz); 225.9 Hz in CI before the ac deck took its 10 pS shunt | fast | ac, signoff sim on 5df0db1 | met |
| icmr_low | at most 0.25 V | 0.175 V | tt and fast | icmr, CI | met |
| icmr_high | at most 0.25 V | 0.20 V | slow | icmr, CI | met |
| icmr_gain | at most 1 dB | 0.65 dB | tt | icmr, CI | met |
| icmr_bulk | at most 2 nA | 0.33 nA | slow, 70 C | icmr, CI | met |
| offset | sigma at most 5 mV | 2.61 mV | tt, 30 samples | offset, CI | met |
| testmode | at most 0.5 mV | 0.069 mV (0.038 mV to 0.069 mV over 10 samples) | tt, sample 3 | testmode, signoff sim with the corrected probes | met |
| noise | at most 80 uVrms | 68.3 uVrms | tt | noise, CI | met |
| thd | at most -40 dB | -47.4 dB | tt | thd, CI | met |
| thd_stretch | at most -50 dB | -47.4 dB | tt | thd, CI | missed (stretch) |
| supply | at most 1.5 uA | 1.24 uA | tt | supply, CI | met |
| function_tt | -1 dB to 1 dB | 0.43 dB | tt | chain, CI | met |
| function | -1 dB to 1 dB | -0.63 dB (slow 0.26 dB) | fast | chain, CI | met |
| settling | at most 0.1 % | 0.041 % | fast | chain, CI | met |
| cmfb_pm | at least 45 deg | 52.9 deg (slow 58.3, fast 60.5) | tt | cmfb_loop, CI | met |
| buffer_pm | at least 60 deg | 64.9 deg | fast | buffer_loop, CI | met |
| bus_ron | at most 1000 kOhm | 300 kOhm | slow | bus, CI | met |
| model_cutoff | at most 5 % | no model yet | | | pending |
| seq_bench | 0 failures | 0 | | seq_tb (Icarus), CI | met |
| seq_route, seq_setup, seq_hold | 0, at least 0 ns | no flow yet | | | pending |
| gm_core cutoff (signoff/gm_core.toml) | 187.5 Hz to 312.5 Hz | met at tt, slow and fast, with DRC, LVS and PEX passing | | CI | SIGNOFF PASS |

The unit bench (`make unit`, no row reads it) prints vcm_v and each unit kind's G, g_out, G/g_out
and HD3, and the input unit's V_SD margins. The crossings of the specification's ranges are
recorded in the crossings document (doc/crossings.rst), where ss at 0.9 V and 70 C misses the
input-range rows.

The limits are the specification's. What is open, and why, is in signoff/pending.

## 3. Run time

The long benches were timed on this machine, one thread each. The chain bench (131.3 ms) took
about 3.3 s of wall time per simulated ms at tt, and a testmode sample (167 ms) 13 to 38 minutes
under a full machine. The whole .ci/run, both configurations with their faults, took 63 minutes
of wall time (315 CPU minutes) in the CI run named above, against an aim of 30 minutes. The ten
testmode samples and the settling fault's three chain runs take most of it. That run failed one
item, the cmfb_polarity fault, whose faulty filter stopped at its operating point at slow instead
of missing the cutoff (a crash is no catch). The ac deck now shunts every node with 10 pS, with
which the fault reads 16.7 Hz at slow and 135 Hz at fast (signoff sim on a patched copy).

A second whole run, on commit b0a5839, carried a level-shift change that has since been reverted.
It took 86 minutes. Its gm_core configuration passed, its four leawell faults were caught, and its
leawell configuration failed only the testmode row, because two of ten samples had not finished
within the bench's 60 minutes. The circuit as it stands has therefore not had a whole CI run of
its own. Its testmode figure comes from `signoff sim` of all ten samples with the corrected
probes.

## 4. Use

The project needs the sign-off command `signoff`, which judges every bench against the locked
limits. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is listed in signoff/pending, which .ci/run prints.

Set up the machine, build, and run the main job (the whole sign-off of both configurations):

    make setup && make signoff

Run the project's own tests (this is what .ci/run calls, before it runs the sign-off):

    make test

`make crossings` runs each block's shortest bench at the crossings (outside CI, about 8 minutes).
`make tables` regenerates the device tables in tables/ and `make budget` prints the budget
recheck of doc/device_budget.rst from them.

## 5. Documents

- doc/device_budget.rst: device tables and the budget recheck.
- doc/design_review.rst: findings on the plan, and the tests that cover them.
- doc/failures.rst: design failures met so far, with cause and fix.
- doc/crossings.rst: the crossings run and its figures.
