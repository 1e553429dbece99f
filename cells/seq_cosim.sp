* ==================================================================================================
* seq_cosim.sp   Sequencer view for ngspice, d_cosim with Verilator
* ==================================================================================================

* build/seq.so must be built from rtl/seq.sv (make build/seq.so) before a deck that includes this
* file is run. The shim maps each vector with its most significant bit first, so the d_cosim
* instance lists pins and ctl from the top bit down.

* Verilator evaluates only when an input changes, so ctl stays low until the first input event.
* A deck must therefore give the bridges an edge before the filter needs the normal word, and
* should check that ctl17 (insw) is high in normal operation, which also catches a library that
* failed to load.

* edge sets the control lines' rise and fall. The filter needs none faster than a microsecond, and
* every bridge edge adds breakpoints, so the long benches pass edge=1u.

.subckt seq_cosim tck trst_n ten
+ ctl0 ctl1 ctl2 ctl3 ctl4 ctl5 ctl6 ctl7 ctl8 ctl9 ctl10 ctl11 ctl12 ctl13
+ ctl14 ctl15 ctl16 ctl17 ctl18 ctl19 ctl20 ctl21 ctl22 ctl23 ctl24 ctl25 ctl26 ctl27
+ params: vdd=1.0 edge=10n

* ---- Models --------------------------------------------------------------------------------------
.model seq_logic d_cosim    simulation="$ROOT/build/seq.so"
.model seq_in    adc_bridge in_low={vdd/2} in_high={vdd/2}
.model seq_out   dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise={edge} t_fall={edge}

* ---- Bridges and logic ---------------------------------------------------------------------------
ain  [ten trst_n tck] [ten_d trst_n_d tck_d] seq_in

alogic [ten_d trst_n_d tck_d]
+ [ctl27_d ctl26_d ctl25_d ctl24_d ctl23_d ctl22_d ctl21_d ctl20_d ctl19_d ctl18_d ctl17_d ctl16_d
+  ctl15_d ctl14_d ctl13_d ctl12_d ctl11_d ctl10_d ctl9_d ctl8_d ctl7_d ctl6_d ctl5_d ctl4_d
+  ctl3_d ctl2_d ctl1_d ctl0_d]
+ seq_logic

aout [ctl0_d ctl1_d ctl2_d ctl3_d ctl4_d ctl5_d ctl6_d ctl7_d ctl8_d ctl9_d ctl10_d ctl11_d
+     ctl12_d ctl13_d ctl14_d ctl15_d ctl16_d ctl17_d ctl18_d ctl19_d ctl20_d ctl21_d ctl22_d
+     ctl23_d ctl24_d ctl25_d ctl26_d ctl27_d]
+ [ctl0 ctl1 ctl2 ctl3 ctl4 ctl5 ctl6 ctl7 ctl8 ctl9 ctl10 ctl11 ctl12 ctl13
+  ctl14 ctl15 ctl16 ctl17 ctl18 ctl19 ctl20 ctl21 ctl22 ctl23 ctl24 ctl25 ctl26 ctl27]
+ seq_out

.ends seq_cosim
