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

The table below lists every row of the specification as locked, with the worst figure of the
run and where it occurred. All transistor figures are schematic-level. No layout is extracted yet
and the Python model does not exist yet.

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| cutoff | 187.5 Hz to 312.5 Hz | 194.75 Hz (249.87 Hz at tt) | fast | met |
| icmr_low | at most 0.25 V | 1.1 V (0.225 V at tt) | fast | missed, pending |
| icmr_high | at most 0.25 V | 1.1 V (0.25 V at tt) | fast | missed, pending |
| icmr_gain | at most 1 dB | 11.45 dB (0.96 dB at tt) | fast | missed, pending |
| icmr_bulk | at most 2 nA | 0.372 nA | slow, 70 C | met |
| offset | sigma at most 5 mV | 2.71 mV | tt, 30 samples | met |
| testmode | at most 0.5 mV | 0.123 mV in 8 of 10 samples, 2 stopped in d_cosim | tt | not measured, pending |
| noise | at most 80 uVrms | 64.2 uVrms | tt | met |
| thd | at most -40 dB | -45.1 dB | tt | met |
| thd_stretch | at most -50 dB | -45.1 dB | tt | missed (stretch) |
| supply | at most 1.5 uA | 0.822 uA | tt | met |
| function_tt | -1 dB to 1 dB | -0.24 dB | tt | met |
| function | -1 dB to 1 dB | -6.40 dB (-0.07 dB at slow) | fast | missed, pending |
| settling | at most 0.1 % | 0.030 % | tt | met |
| cmfb_pm | at least 45 deg | 51.5 deg at tt, 81.4 deg at slow, not measured at fast | fast | pending |
| buffer_pm | at least 60 deg | 64.9 deg | fast | met |
| bus_ron | at most 1000 kOhm | 300 kOhm | slow | met |
| model_cutoff | at most 5 % | no model yet | | pending |
| seq_bench | 0 failures | 0 | Icarus | met |
| seq_route, seq_setup, seq_hold | 0, at least 0 ns | no flow yet | | pending |

The figures come from the `signoff run` of .ci/run on a clean clone of commit 4b925eb. The two
cmfb_pm margins are the per-corner figures of that run's cmfb_loop bench, since the row as a whole
was not measured. The unit bench (`make unit`, not run by sign-off because no row reads it) gives a
unit G of 39.8 nS and HD3 of -66.4 dB at 150 mV peak as a termination, and 41.9 nS and -56.1 dB
as an input unit, at tt.

The limits are the specification's. What is open, and why, is in signoff/pending.

## 3. Run time

The two long benches were timed in CPU seconds per simulated millisecond on this machine, one
thread each. The chain bench took 3.45 CPU s per simulated ms alone at tt (`signoff sim`, 553 s
for 160.4 ms) and 4.2 s of wall time per ms in the CI run. A testmode sample took about 7 s of
wall time per simulated ms in the CI run, with ten samples and the other benches sharing eight
cores. The whole `signoff run` took 31 minutes in that CI run.

## 4. Use

The project needs the sign-off command `signoff`, which judges every bench against the locked
limits. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is listed in signoff/pending, which .ci/run prints.

Build and run the main job (the whole sign-off):

    make all && make signoff

Run the project's own tests (this is what .ci/run calls, before it runs the sign-off):

    make test

`make tables` regenerates the device tables in tables/ and `make budget` prints the budget
recheck of doc/device_budget.rst from them.

## 5. Documents

- doc/device_budget.rst: device tables and the budget recheck.
- doc/design_review.rst: findings on the plan, and the tests that cover them.
- doc/failures.rst: design failures met so far, with cause and fix.
