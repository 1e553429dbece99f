Leawell datasheet
=================

Fourth-order bulk-driven gm-C low-pass filter, 250 Hz, for ECG, on IHP SG13G2.

1. Description
--------------

Leawell is a fully differential fourth-order Butterworth low-pass filter for the ECG channel of a
wearable patch chip. It is a leapfrog simulation of the doubly terminated ladder, built from ten
identical transconductors and four floating MIM capacitors, and it drives the 2 pF sampling
capacitors of the following ADC through two unity-gain buffers. Every transconductor takes its
input on the n-wells of a PMOS multi-tanh doublet, so the input common mode reaches from 0.25 V to
VDD - 0.25 V at a supply of 0.9 V. Replicas of half a unit in the bias cell set every unit's gate
level shift, so that the input devices' forward bias stays near 0.19 V over process, supply and
temperature, falling slightly when hot to keep the wells' junction current small. A 10 nA PTAT
current at IBIAS biases the whole IP, and the cutoff follows it. A sequencer steps a test mode in which each transconductor in turn is switched
into unity gain onto a bus, so that a production tester can read its offset at the outputs.

The main features are listed below.

- Cutoff 250 Hz within 25% over process, 0.9 V to 1.1 V and 0 C to 70 C, with no trim.
- Supply current at most 1.5 uA at 1.0 V, including the bias reference.
- Input common-mode range 0.25 V to VDD - 0.25 V, with the passband gain within 1 dB of 0 dB.
- Input-referred noise at most 80 uVrms from 1 Hz to 250 Hz, and THD at most -40 dB for
  300 mVpp differential at 50 Hz.
- Untrimmed input-referred offset sigma at most 5 mV, and a test-mode readout of every stage's
  offset within 0.5 mV.
- sg13_lv devices only. The transconductor core (gm_core) is drawn in common-centroid form and
  signed off extracted.

2. Pins
-------

The IP has ten pins. Levels are those of the specification's supply range.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Function
   * - VDD
     - supply
     - 0.9 V to 1.1 V
     - analog and test-mode supply
   * - VSS
     - supply
     - 0 V
     - ground and substrate
   * - INP, INN
     - analog input
     - common mode 0.25 V to VDD - 0.25 V, 300 mVpp differential full scale
     - filter input, on the n-wells of the two input units
   * - OUTP, OUTN
     - analog output
     - common mode at the internal VCM: about 0.39 V at tt, and from 0.344 V to 0.452 V over the
       corners and the supply and temperature range (vcm bench, ADC drive in section 8)
     - buffered filter output for the ADC's 2 pF sampling capacitors, or the test bus in test mode
   * - IBIAS
     - current sink
     - 10 nA PTAT drawn out of the pin, which sits about one PMOS V_SG below VDD
     - bias reference of every block
   * - TCK
     - digital input
     - VDD levels
     - test clock, steps the sequencer on its rising edge while TEN is high
   * - TRST_N
     - digital input
     - VDD levels, active low
     - asynchronous reset of the sequencer to normal operation
   * - TEN
     - digital input
     - VDD levels, active high
     - test enable. Low gives normal operation and clears the sequencer

3. Block diagram
----------------

The signal path runs from the input switch through the ladder to the output mux and buffers.

::

   IBIAS --> bias --> vbt vbti (tail biases), replicas --> vls vlsi (level shifts), vcm_ref --> vcm

   INP/INN --> insw --> U1a,U1b --> X1 <-- U2 (source termination)
                                    X1 --> U4 --> X2 --> U6 --> X3 --> U8 --> X4 <-- U9 (load termination)
                                    X1 <-- U3 --- X2 <-- U5 --- X3 <-- U7 --- X4
                                    cmfb1         cmfb2         cmfb3         cmfb4
   X1..X4 --> testbus --> BUS --+
                                +--> mux --> buffer P --> OUTP
   X4 --------------------------+--> mux --> buffer N --> OUTN
   TCK, TRST_N, TEN --> seq --> ctl[27:0] --> enables, feedback, insw, bus, parking, mux

4. Electrical characteristics
-----------------------------

Every row of the specification is listed, as locked for sign-off, at the corners below. The
transistor figures come from benches with gm_core extracted (capacitance only) and every other
block as schematic with estimated wiring and MIM bottom-plate capacitance.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD
     - Temperature
     - Passives
   * - tt
     - tt
     - 1.0 V
     - 27 C
     - typical
   * - slow
     - ss
     - 0.9 V
     - 0 C
     - wcs
   * - fast
     - ff
     - 1.1 V
     - 70 C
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

The cutoff, the four input-range rows, the supply over the range and the forward-bias rows are also
read at 0.9 V and 1.1 V and at 0 C and 70 C at every corner, and their minimum and maximum name the
point where they occurred.

.. include:: characteristics.rst

5. Typical curves
-----------------

The curves are generated by doc/make_figures.py from the run named in section 4 and from the
model's records of section 6. Transistor curves have gm_core extracted.

.. figure:: plots/response.png

   Magnitude response into the ADC's sampling capacitors at the five corners, each at 0.9 V and
   1.1 V and at 0 C and 70 C (ac bench).

.. figure:: plots/noise.png

   Input-referred noise density at tt, 10 kOhm source resistors included (noise bench, .noise).

.. figure:: plots/thd.png

   THD from the model against amplitude at 50 Hz and against frequency at 300 mVpp, with the
   transistors' figure at 300 mVpp and 50 Hz (thd bench).

.. figure:: plots/icmr.png

   Gain at 10 Hz and the larger input pin current at the five corners, each at 0.9 V and 1.1 V and
   at 0 C and 70 C, against the input common mode (icmr bench). The pin current reaches the
   four n-wells of U1a and U1b. The rows judge both from 0.25 V to VDD - 0.25 V only.

.. figure:: plots/gm_core.png

   The drawn transconductor core, gm_core, in common-centroid form (layout/gm_core.py).

6. Model
--------

model/leawell.py writes the leapfrog ladder as its state equations, C dV/dt = -Y V + B Vin, with
each unit's G and output conductance, each node's floating and grounded capacitance (wells and the
cmfb's inputs included) and the buffers' gain and pole. The model bench takes every parameter
from block simulations at the corner it runs at, with gm_core extracted, and compares the model's
cutoff with the whole filter's ac run at the same corner. The model also gives the noise from each
unit's noise density and its weight at the input, the offset from each unit's mismatch sigma, and
the THD from a polynomial fitted to each unit's output current over its input and output voltage.
It has no CM loop, and its capacitances and buffers are linear.

.. include:: model.rst

Against the transistors at tt, in the CI run of f9f0283 and the model's records named below, the
model's noise (78.6 uVrms) is 0.3% above the noise bench's 78.4 uVrms, its THD at 300 mVpp and 50 Hz
(-45.4 dB) is 0.9 dB below the thd bench's -44.5 dB, and its offset sigma from 20 samples (3.35 mV)
is 14% below the offset bench's 3.90 mV from 30 samples, about two thirds of the combined sampling
error of the two sigmas. The model's noise at slow, 84.9 uVrms, lies above the noise row's limit,
which the specification sets at the typical corner only. The model leaves out the off test switches,
the node shunt and the source resistors (0.3 uVrms). Its THD is taken at 27 C and does not show the
loss at 70 C of section 9.

.. include:: records.rst

7. Test mode
------------

With TEN low the filter runs normally whatever the state register holds, and TEN low also clears
the register asynchronously. With TEN high, each rising edge of TCK steps the sequencer from
normal operation into state Z and then through U1a, U1b and U2 to U9, after which it returns to Z.
TRST_N low returns it to normal operation from any state. The tester must hold INP and INN at a
mid-range common mode through its source impedance during the whole sequence. The input switch is
one transmission gate a pin, so a pin held near a rail in test mode moves the readouts of U1a, U1b,
U2 and U4 by up to 0.83 mV at 27 C and more when hot (design review, DR-35).

The states and their control words are listed below.

.. list-table::
   :header-rows: 1

   * - State
     - ctl[27:0]
     - Units on
     - Closed
     - Outputs show
   * - normal
     - 0x00203FF
     - all
     - insw, mux to X4
     - the filtered signal
   * - Z
     - 0x0C203FF
     - all
     - insw, bus to vcm, mux to bus
     - the buffers' own offset
   * - U1a
     - 0xE840401
     - U1a
     - feedback of U1, bus to X1, parking of X2 to X4
     - U1a's offset, negated, plus the buffers'
   * - U1b
     - 0xE840402
     - U1b
     - feedback of U1, bus to X1, parking of X2 to X4
     - U1b's offset, negated, plus the buffers'
   * - U2
     - 0xE860004
     - U2
     - insw, bus to X1, parking of X2 to X4
     - U2's offset, negated, plus the buffers'
   * - U3 to U8
     - 0xC860808 to 0x3A30100
     - the unit alone
     - its feedback, insw, bus to its output node, parking of the other nodes
     - the unit's offset, negated, plus the buffers'
   * - U9
     - 0x7A20200
     - U9
     - insw, bus to X4, parking of X1 to X3
     - U9's offset, negated, plus the buffers'

The control word's bits are assigned as follows.

.. list-table::
   :header-rows: 1

   * - Bits
     - Function (1 = on or closed)
   * - ctl[9:0]
     - enables of U1a, U1b, U2 to U9
   * - ctl[16:10]
     - unity-gain feedback of U1, U3 to U8
   * - ctl[17]
     - input switch insw
   * - ctl[21:18]
     - bus to X1 to X4
   * - ctl[22]
     - bus to vcm
   * - ctl[23]
     - buffer mux to the bus
   * - ctl[27:24]
     - parking of X1 to X4 on vcm

The testmode bench runs the sequence below, and the tester's program should keep to it.

.. list-table::
   :header-rows: 1

   * - Step
     - Timing
   * - TEN rises
     - 1 ms after the start of the 100 us supply ramp, TCK low
   * - first TCK rising edge
     - 1 ms after TEN, enters Z
   * - TCK period
     - 15 ms, one state for each period. The tester samples at the end of each state
   * - TCK edges
     - 10 ns or slower. The logic is timed at a 100 ns period, so any slower clock serves
   * - after U9
     - the next edge returns to Z. TEN low or TRST_N low returns to normal operation at once

The readout of unit j is its input-referred offset, defined as V(inp) - V(inn) of the unit at which
its differential output current is zero. The tester computes it as::

    offset_j = (OUTP - OUTN) in state Z  -  (OUTP - OUTN) at the end of state Uj

because the unit in unity gain puts its offset onto the bus with the opposite sign, and the
subtraction removes the buffers' own offset. A unit in unity gain has an output impedance of 1/G,
about 25 MOhm, so every picoampere of leakage into its node moves the reading by 25 uV. The
feedback of a coupling unit charges both its capacitors and the bus, about 97 pF, with a time
constant near 2.5 ms, which sets the 15 ms state. These three figures are the design estimates of
the Leawell architecture (section 6), not simulation results.

8. Integration notes
--------------------

IBIAS
  Leawell needs a 10 nA current proportional to absolute temperature (10 nA at 27 C), drawn out of
  the IBIAS pin towards VSS. G and therefore the cutoff scale with it, so an IBIAS error of 10%
  moves the cutoff by about 10%. Every figure in this datasheet is taken with an ideal PTAT source.

Supply ramp
  The IP starts from VDD = 0 V with every node at 0 V. The chain and testmode benches ramp VDD in
  100 us with TRST_N following VDD and TEN low. TEN low gives the
  normal control word combinationally, so the filter runs whether or not TCK ever toggles, and the
  four CM loops settle within the first milliseconds (chain bench).

Input common mode
  The inputs are n-wells of the two input units. Their common mode must stay between 0.25 V and
  VDD - 0.25 V, over which the passband gain and the bulk-junction current hold their rows. The
  benches drive each input through 10 kOhm, whose noise is included in the noise figure. The pins
  draw their well junction current, at most the icmr_bulk figure of section 4.

ADC drive
  OUTP and OUTN each drive a 2 pF sampling capacitor through a transmission gate, reset to VSS
  between samples, sampled at 1 kS/s with 250 us of track. The output settles within 0.1% of the
  step within 250 us, also with the input held at either full-scale peak, where each track ends
  within 0.0082% of the unloaded output (settling_full row of section 4). Each buffer's input pair
  has its wells on VDD, so that the dip of its tail when the reset capacitor connects does not
  reach the filter, and it loads X4 with about 1.5 pF a side to VDD. The output common mode is the
  internal vcm, not mid-supply: about 0.39 V at tt, and from 0.344 V to 0.452 V over the corners
  and the supply and temperature range, lowest at fast 0 C and highest at slow 70 C (vcm bench,
  signoff sim at the five corners and the four range ends on commit f4a6113, schematic).

Test mode
  TEN must be held low in normal operation. TCK, TRST_N and TEN are plain CMOS inputs at VDD levels.

9. Sign-off status
------------------

The IP is signed off by the command ``signoff``, which runs every bench at the corners of section
4 and holds each figure to the locked limits. Its last line is the verdict, and only SIGNOFF PASS
is signed off. Two configurations are run: signoff/gm_core.toml holds the drawn core (DRC, LVS,
extraction and the cutoff with every gm_core extracted), and signoff/leawell.toml holds every
other row, the model's agreement, the sequencer's bench and flow, and the planted faults.

In the CI run of commit f9f0283 (.ci/run on a clean clone beside a copy of the shared folder, with
an empty HOME), gm_core ended SIGNOFF PASS and leawell SIGNOFF OPEN. Every locked row was met at its
corners and points, and the only rows missed are own rows listed in signoff/pending. Five of the six
planted faults of leawell and the one of gm_core were caught: the internal units' tail bias copy
drawn at seven of its eleven fingers (caught by the cutoff row, and moving the model's cutoff with
it), a slow buffer (caught by the settling_full row, 0.139% to 0.958% over its twenty points), two
slips in the sequencer (caught by its bench), and the swapped CM sense of every cmfb (caught by
function_tt at -96.8 dB). The gm_core fault swaps an input device's well and is caught by LVS. The
same swapped CM sense, planted against the cutoff row, stopped the ac deck's operating point at two
of its twenty points instead of missing the window, which is no catch, so it stands open in
signoff/pending.

The open items in signoff/pending are these.

- The input units' forward V_SB spans 0.084 V to 0.151 V over the input range, the corners and the
  range's ends, against the own row's band of 0.09 V to 0.11 V. The unit's level-shift sink leaves
  saturation at the bottom of the range (design failures, entry 43).
- THD reads -43.9 dB at tt 0 C but -29.4 dB at tt 70 C, against -40 dB, in the own row thd_range.
  The specification sets THD at the typical corner, where it reads -44.5 dB. The junction clamp
  that holds the 10 Hz gain at 70 C with three times the junction current lowers V_SB, and with it
  the pairs' V_SD, when hot (design failures, entry 45).
- The input switch is one transmission gate a pin. A T-switch was built and taken out (design
  failures, entry 46), so a pin held near a rail in test mode still moves the readouts of U1a, U1b,
  U2 and U4 (DR-35).
- The sequencer is timed at the Liberty corners (1.08 V to 1.32 V) only, and its standard-cell
  leakage at the IP's supply is not measured; 20 nA of the supply limit is kept for it.

The stretch rows thd_stretch (-50 dB, -44.5 dB read) and junction_margin_x10 (-5.98 dB worst) are
missed and printed without gating. Against the budgets of the Leawell architecture (section 5),
which set targets inside the limits, the CI run reads an offset sigma of 3.90 mV (target 3 mV),
78.4 uVrms of noise (65 uVrms), 2% below the row's limit, and 0.90 dB of gain deviation over the
input range (0.5 dB). The supply, 1.206 uA at tt 27 C, meets its target of 1.2 uA within 1%. CI
took the time given in the README.

The seq_flow bench counts the routing, antenna, electrical and KLayout DRC violations of the
routed sequencer. The kit's DRC deck also reports 15 markers of its global and 800 um window
density rules (metal, active and poly fill), which apply to the filled chip rather than to a
120 um block. They are counted apart, as density_markers, and left out of seq_route.
