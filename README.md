# Leawell

Leawell is a fourth-order, fully differential gm-C low-pass filter for the ECG channel of a
wearable patch chip. It has a 250 Hz cutoff, draws under 1.5 uA and runs from 0.9 V to 1.1 V and
from 0 C to 70 C on IHP SG13G2 with sg13_lv devices only. Its ten transconductors are bulk-driven
PMOS doublets, each input device in its own n-well, so the input common mode can reach far below
what a gate-driven pair needs. Replicas in the bias cell hold the input devices' forward bias at a
set value over process, supply and temperature. Two unity-gain buffers drive the 2 pF sampling
capacitors of the following ADC, and a test mode switches each transconductor into unity gain onto
a bus so that a production tester can read its offset.

## 1. Block diagram

```
 IBIAS --> bias --> vbt vbti (tail biases), replicas --> vls vlsi (level shifts), vcm_ref --> vcm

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
with the sequencer's d_cosim view in seq_cosim, built from rtl/seq.sv through Verilator). The
Python model of the filter is model/leawell.py, and flow/seq_flow.sh takes the sequencer through
the kit's stock OpenROAD flow. The datasheet is doc/datasheet.rst.

## 2. Results

The table lists every row of the specification as locked, with the worst figure and where it
occurred. Every figure comes from the CI run of commit cb09299 (.ci/run on a clean clone beside a
copy of the shared folder, with an empty HOME). Transistor figures have gm_core extracted and the
other blocks schematic. The datasheet (doc/datasheet.rst) gives the minimum, typical and maximum
of each row from the same run.

| Row | Limit | Worst figure | Where | Source | Status |
|---|---|---|---|---|---|
| cutoff | 187.5 Hz to 312.5 Hz | 231.4 Hz (tt 253.3 Hz, slow 252.0 Hz) | fast | ac | met |
| icmr_low | at most 0.25 V | 0.15 V | fast | icmr | met |
| icmr_high | at most 0.25 V | 0.20 V | slow and fast | icmr | met |
| icmr_gain | at most 1 dB | 0.54 dB | tt | icmr | met |
| icmr_bulk | at most 2 nA | 0.35 nA | slow, 70 C | icmr | met |
| offset | sigma at most 5 mV | 3.14 mV | tt, 30 samples | offset | met |
| testmode | at most 0.5 mV | 0.081 mV (0.046 mV to 0.081 mV over 10 samples) | tt, sample 3 | testmode | met |
| noise | at most 80 uVrms | 70.1 uVrms | tt | noise | met |
| thd | at most -40 dB | -46.4 dB | tt | thd | met |
| thd_stretch | at most -50 dB | -46.4 dB | tt | thd | missed (stretch) |
| supply | at most 1.5 uA | 1.28 uA | tt | supply | met |
| function_tt | -1 dB to 1 dB | 0.31 dB | tt | chain | met |
| function | -1 dB to 1 dB | -0.60 dB (slow 0.16 dB) | fast | chain | met |
| settling | at most 0.1 % | 0.069 % | fast | chain | met |
| cmfb_pm | at least 45 deg | 52.5 deg (tt 56.3, slow 59.7) | fast | cmfb_loop | met |
| buffer_pm | at least 60 deg | 64.9 deg | fast | buffer_loop | met |
| bus_ron | at most 1000 kOhm | 300 kOhm | slow | bus | met |
| model_cutoff | at most 5 % | 1.34 % (slow 1.01 %, fast 0.53 %) | tt | model, Python model against transistors | met |
| seq_bench | 0 failures | 0 | | seq_tb (Icarus) | met |
| seq_route | 0 violations | 0 | | seq_flow (routed block) | met |
| seq_setup | at least 0 ns | 28.73 ns | slow corner of the flow | seq_flow | met |
| seq_hold | at least 0 ns | 0.175 ns | fast corner of the flow | seq_flow | met |
| gm_core cutoff (signoff/gm_core.toml) | 187.5 Hz to 312.5 Hz | 231.4 Hz, with DRC, LVS and extraction passing | fast | ac | SIGNOFF PASS |

The model's own figures at tt are a cutoff of 249.9 Hz, a passband gain of 0.33 dB and
74.3 uVrms of input-referred noise (model bench, same run). The unit bench (`make unit`, no row
reads it) prints vcm_v and each unit kind's G, g_out, G/g_out and HD3, and the input unit's V_SD
margins. The crossings of the specification's ranges are recorded in the crossings document
(doc/crossings.rst), where ss at 0.9 V and 70 C misses the input-range rows.

The limits are the specification's. What is open, and why, is in signoff/pending.

## 3. Run time

The long benches were timed on this machine, one thread each. The chain bench (131.3 ms) takes
about 3.3 s of wall time per simulated ms at tt. A testmode sample (167 ms) takes 12 to 25
minutes, except samples 5 and 7, which take about 50 minutes each with the centred CM loops
(`signoff sim` of all ten, 55 minutes at -j 5), so the bench allows 90 minutes a sample. The
model bench takes about 16 s a corner, and the sequencer's flow (seq_flow, synthesis to routing
and the kit's DRC) about 1 minute.

The whole .ci/run of commit cb09299, both configurations with their faults, took 78 minutes of
wall time on a clean clone, against an aim of 30 minutes. Both configurations ended SIGNOFF PASS.
The leawell rows took 47 minutes, most of it the ten testmode samples, and its five faults 30
minutes, most of it the settling fault's three chain runs.

## 4. Use

The project needs the sign-off command `signoff`, which judges every bench against the locked
limits. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is listed in signoff/pending, which .ci/run prints.

Set up the machine, build, and run the main job (the whole sign-off of both configurations):

    make setup && make signoff

Run the project's own tests (this is what .ci/run calls, before it runs the sign-off):

    make test

`make crossings` runs each block's shortest bench at the crossings (outside CI, about 10 minutes).
`make model-thd`, `make model-noise` and `make model-offset` write the model's records into
build/model (outside CI, about 5 minutes in all), and `make figures` then writes the datasheet's
generated tables and curves from the last `make signoff` run and those records.
`make tables` regenerates the device tables in tables/ and `make budget` prints the budget
recheck of doc/device_budget.rst from them.

## 5. Documents

- doc/datasheet.rst: the datasheet, with every row's minimum, typical and maximum, the curves,
  the model's records, the test mode and the integration notes.
- doc/device_budget.rst: device tables and the budget recheck.
- doc/design_review.rst: findings on the plan, and the tests that cover them.
- doc/failures.rst: design failures met so far, with cause and fix.
- doc/crossings.rst: the crossings run and its figures.
