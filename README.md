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

The table lists every row of the specification as locked, and the project's own rows, with the
worst figure and where it occurred. Every figure comes from the CI run of commit f9f0283 (.ci/run
on a clean clone beside a copy of the shared folder, with an empty HOME). Transistor figures have
gm_core extracted and the other blocks schematic. Rows judged over the supply and temperature
range give their least and greatest figure over all their points. The datasheet (doc/datasheet.rst)
gives the minimum, typical and maximum of each row from the same run.

| Row | Limit | Figures | Source | Status |
|---|---|---|---|---|
| cutoff | 187.5 Hz to 312.5 Hz | 203.2 Hz (fast_wcs, 0 C, 0.9 V) to 287.8 Hz (slow_bcs, 70 C, 1.1 V), 20 points | ac | met |
| icmr_low | at most 0.25 V | 0.20 V worst (fast, 0 C, 0.9 V), 20 points | icmr | met |
| icmr_high | at most 0.25 V | 0.225 V worst (tt, 70 C, 0.9 V), 20 points | icmr | met |
| icmr_gain | at most 1 dB | 0.37 dB (tt, 70 C, 0.9 V) to 0.90 dB (fast_wcs, 0 C, 1.1 V), 20 points | icmr | met |
| icmr_bulk | at most 2 nA | 0.25 nA worst (fast_wcs, 70 C, 1.1 V), 20 points | icmr | met |
| offset | sigma at most 5 mV | 3.90 mV | offset, tt, 30 samples | met |
| testmode | at most 0.5 mV | 0.039 mV to 0.061 mV over 10 samples (worst sample 3) | testmode, tt | met |
| noise | at most 80 uVrms | 78.4 uVrms | noise, tt | met |
| thd | at most -40 dB | -44.5 dB | thd, tt | met |
| thd_stretch | at most -50 dB | -44.5 dB | thd, tt | missed (stretch) |
| supply | at most 1.5 uA | 1.206 uA | supply, tt | met |
| function_tt | -1 dB to 1 dB | 0.48 dB | chain, tt | met |
| function | -1 dB to 1 dB | -0.03 dB (fast) to 0.48 dB (tt), five corners | chain | met |
| settling | at most 0.1 % | 0.0032 % worst (fast_wcs) | chain | met |
| cmfb_pm | at least 45 deg | 52.8 deg worst (slow_bcs) | cmfb_loop | met |
| buffer_pm | at least 60 deg | 69.0 deg worst (fast) | buffer_loop | met |
| bus_ron | at most 1000 kOhm | 300 kOhm | bus, slow | met |
| model_cutoff | at most 5 % | 2.17 % worst (tt) | model, Python model against transistors | met |
| seq_bench | 0 failures | 0 | seq_tb (Icarus) | met |
| seq_route | 0 violations | 0 | seq_flow (routed block) | met |
| seq_setup | at least 0 ns | 28.73 ns | seq_flow, slow corner of the flow | met |
| seq_hold | at least 0 ns | 0.175 ns | seq_flow, fast corner of the flow | met |
| gm_core cutoff (signoff/gm_core.toml) | 187.5 Hz to 312.5 Hz | 203.2 Hz to 287.8 Hz, with DRC, LVS and extraction passing | ac | SIGNOFF PASS |
| supply_range (own) | at most 1.48 uA | 1.024 uA (fast, 0 C, 0.9 V) to 1.464 uA (slow, 70 C, 1.1 V) | supply | met |
| vsb_internal (own) | 0.165 V to 0.215 V | 0.168 V (fast, 70 C, 0.9 V) to 0.202 V (slow, 0 C, 1.1 V) | icmr | met |
| vsb_internal_hot (own) | at most 0.20 V at 70 C | 0.189 V worst (slow, 70 C, 1.1 V) | icmr | met |
| vsb_input (own) | 0.09 V to 0.11 V | 0.084 V (tt, 0 C, 1.1 V) to 0.151 V (fast, 70 C, 1.1 V) | icmr | missed, pending |
| junction_margin (own) | -1 dB to 1 dB | -0.89 dB worst (slow, 70 C, 0.9 V) | junction | met |
| junction_margin_x10 (own) | -1 dB to 1 dB | -5.98 dB worst (tt, 70 C, 0.9 V) | junction | missed (stretch) |
| state_leak (own) | at most 10 pA | 5.08 pA worst (fast, 70 C, 1.1 V) | states | met |
| thd_range (own) | at most -40 dB | -43.9 dB at 0 C, -29.4 dB at 70 C | thd, tt | missed, pending |
| testmode_points (own) | at most 5000 | 4752 to 4865 over 10 samples | testmode, tt | met |
| chain_points (own) | at most 36000 | 27874 (fast) to 28814 (fast_wcs) | chain | met |
| settling_full (own) | at most 0.1 % | 0.0018 % (fast, 70 C, 0.9 V) to 0.0082 % (slow, 0 C, 0.9 V), 20 points, input at +150 mV and -150 mV | settle_full | met |
| buffer_pm_range (own) | at least 60 deg | 68.3 deg (slow_bcs, 70 C, 0.9 V) to 88.2 deg (slow, 0 C, 0.9 V), 20 points | buffer_loop | met |
| settle_full_points (own) | at most 1000 | 788 (fast, 70 C, 0.9 V) to 865 (slow, 0 C, 1.1 V) | settle_full | met |

The model's own figures at tt and the unit bench's figures are given in the datasheet. The
crossings of the specification's ranges are recorded in the crossings document (doc/crossings.rst).
The limits are the specification's. What is open, and why, is in signoff/pending: the input units'
forward-bias band, THD at 70 C, the input T-switch, the sequencer's transistor-level run, and the
cutoff row's catch of the swapped CM sense.

## 3. Run time

The long benches were timed on this machine, one thread each. A testmode sample (167 ms, about
4800 time points) takes about 1.5 minutes, and the chain bench (131.3 ms, about 29000 points) 6 to
8 minutes a corner, most of its steps at the ADC's 1 kS/s switch edges. The chain runs at a
relative tolerance of 1e-3, against 1e-4 elsewhere, which took a third of its points off and moved
its figures by at most 0.0003 dB and 0.003% of settling (design failures, entry 47). The
settle_full bench (two levels of 3.3 ms, about 850 points each) takes about a minute a point, the
model bench about 16 s a corner, and the sequencer's flow about 1 minute.

The whole .ci/run of commit f9f0283, both configurations with their faults, took 59 minutes
(3531 s) of wall time on a clean clone, against an aim of 30 minutes. gm_core ended SIGNOFF PASS
and leawell SIGNOFF OPEN: everything that failed stands in signoff/pending. The leawell rows took
26 minutes (1568 s) and its faults another 31 minutes (1887 s), while the model's records shared
the machine. The faults run side by side, each rerunning its row's points one after another on one
thread. The swapped CM sense against the cutoff row is the longest (31 minutes), because its ac
runs at positive feedback solve slowly, and the slow buffer's twenty settle_full runs took 21
minutes. Five of the six faults were caught. The swapped CM sense is caught from power-up by
function_tt, but its ac runs still stop at two cutoff points, so that catch stays open.

## 4. Use

The project needs the sign-off command `signoff`, which judges every bench against the locked
limits. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is listed in signoff/pending, which .ci/run prints.

Set up the machine, build, and run the main job (the whole sign-off of both configurations):

    make setup && make signoff

Run the project's own tests (this is what .ci/run calls, before it runs the sign-off):

    make test

`make crossings` runs each block's shortest bench at the crossings (outside CI, about 15 minutes),
and `make spread` splits the cutoff's spread into its process, passive, supply and temperature
terms (outside CI, about 2 minutes).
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
