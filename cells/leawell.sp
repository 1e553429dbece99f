* ==================================================================================================
* leawell.sp   The Leawell IP: analog core and test-mode sequencer
* ==================================================================================================

.subckt leawell VDD VSS INP INN OUTP OUTN IBIAS TCK TRST_N TEN params: vdd=1.0 edge=10n

xseq  TCK TRST_N TEN
+ ctl0 ctl1 ctl2 ctl3 ctl4 ctl5 ctl6 ctl7 ctl8 ctl9 ctl10 ctl11 ctl12 ctl13 ctl14 ctl15 ctl16
+ ctl17 ctl18 ctl19 ctl20 ctl21 ctl22 ctl23 ctl24 ctl25 ctl26 ctl27 seq_cosim vdd={vdd} edge={edge}

xcore VDD VSS INP INN OUTP OUTN IBIAS
+ ctl0 ctl1 ctl2 ctl3 ctl4 ctl5 ctl6 ctl7 ctl8 ctl9 ctl10 ctl11 ctl12 ctl13 ctl14 ctl15 ctl16
+ ctl17 ctl18 ctl19 ctl20 ctl21 ctl22 ctl23 ctl24 ctl25 ctl26 ctl27
+ cm1 cm2 cm3 cm4 cm1 cm2 cm3 cm4 leawell_core

.ends leawell
