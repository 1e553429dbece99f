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
 IBIAS --> bias --> vbt vbti vbl vbli vls vlsi vcm (gate biases and CM reference)

 INP/INN --> insw --> U1a,U1b --> X1 <-- U2 (source termination)
                                  X1 --> U4 --> X2 --> U6 --> X3 --> U8 --> X4 <-- U9 (load termination)
                                  X1 <-- U3 --- X2 <-- U5 --- X3 <-- U7 --- X4
                                  cmfb1         cmfb2         cmfb3         cmfb4
 X1..X4 --> testbus --> BUS --+
                              +--> mux --> buffer P --> OUTP
 X4 --------------------------+--> mux --> buffer N --> OUTN
 TCK, TRST_N, TEN --> seq --> ctl[27:0] --> enables, feedback, insw, bus, parking, mux
```

The cells are hand-written SPICE subcircuits in cells/, one block a file: gm_core (the doublet),
gm_unit, cmfb, bias, buffer, tgate, testbus, filter, leawell_core (the analog top) and leawell
(the IP, with the sequencer's d_cosim view in seq_cosim). The sequencer is rtl/seq.sv.

## 2. Results

Every figure below comes from the schematic with the kit's models, in the `signoff run` of
signoff/leawell.toml recorded in section 4, at the corner given. Nothing is extracted yet and the
Python model does not exist yet. The limits are the specification's.

RESULTS_TABLE

## 3. Run time

The two long benches were timed in CPU seconds per simulated millisecond on this machine, one
thread each: RUNTIME_LINE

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
