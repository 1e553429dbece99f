* ==================================================================================================
* bias_bench.sp   Testbench PTAT reference for vbp and vbn
* ==================================================================================================
* Holds an ideal current source, so it is placed only in testbenches, never in the IP.

.subckt bias_bench vbp vbn VDD VSS

* PTAT references
bref_p  vbp  VSS  I = {10n*(temper+273.15)/300.15}
bref_n  VDD  vbn  I = {10n*(temper+273.15)/300.15}

* Unit diodes
xmp  vbp  vbp  VDD  VDD  sg13_lv_pmos  w=0.3u   l=20u  ng=1
xmn  vbn  vbn  VSS  VSS  sg13_lv_nmos  w=0.15u  l=40u  ng=1

.ends bias_bench
