* ==================================================================================================
* leawell_core.sp   Analog top: bias, filter, test bus, mux, buffers
* ==================================================================================================
*
* ctl0..ctl27 are the sequencer's lines at VDD levels. The normal vector (0x00203FF) enables every
* unit, closes insw and routes X4 to the buffers. The four CM loops pass through the ports
* cmo1..cmo4 and cmi1..cmi4, which every user ties pairwise. Only the stability bench opens them.

.subckt leawell_core VDD VSS INP INN OUTP OUTN IBIAS
+ ctl0 ctl1 ctl2 ctl3 ctl4 ctl5 ctl6 ctl7 ctl8 ctl9 ctl10 ctl11 ctl12 ctl13 ctl14 ctl15 ctl16
+ ctl17 ctl18 ctl19 ctl20 ctl21 ctl22 ctl23 ctl24 ctl25 ctl26 ctl27
+ cmo1 cmo2 cmo3 cmo4 cmi1 cmi2 cmi3 cmi4

xbias IBIAS vbt vbti vls vlsi vcm VDD VSS bias

xfilt INP INN x1p x1n x2p x2n x3p x3n x4p x4n
+ ctl0 ctl1 ctl2 ctl3 ctl4 ctl5 ctl6 ctl7 ctl8 ctl9 ctl10 ctl11 ctl12 ctl13 ctl14 ctl15 ctl16 ctl17
+ cmo1 cmo2 cmo3 cmo4 cmi1 cmi2 cmi3 cmi4
+ IBIAS vbt vbti vls vlsi vcm VDD VSS filter

xbus  x1p x1n x2p x2n x3p x3n x4p x4n vcm busp busn ctl18 ctl19 ctl20 ctl21 ctl22
+ ctl24 ctl25 ctl26 ctl27 VDD VSS testbus

* ---- buffer input mux ------------------------------------------------------------------------
xmi   m23 ctl23 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1   ; mux select inverter
xmn   m23 ctl23 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xm4p  x4p  bip m23   VDD VSS tgate
xm4n  x4n  bin m23   VDD VSS tgate
xmbp  busp bip ctl23 VDD VSS tgate
xmbn  busn bin ctl23 VDD VSS tgate

* ---- bus parking ------------------------------------------------------------------------------
* The bus rests on vcm whenever the buffers do not read it. Left floating it had no DC path at all
* in normal operation, and the operating point failed.
xpkp  busp vcm m23   VDD VSS tgate
xpkn  busn vcm m23   VDD VSS tgate

* ---- output buffers --------------------------------------------------------------------------
xbp   bip OUTP IBIAS VDD VSS buffer
xbn   bin OUTN IBIAS VDD VSS buffer

.ends leawell_core
