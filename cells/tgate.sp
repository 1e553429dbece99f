* ==================================================================================================
* tgate.sp   Test-bus transmission gate with its own driver
* ==================================================================================================

.subckt tgate a b c VDD VSS

* Driver for c_b, minimum size
xmdp  c_b  c    VDD  VDD  sg13_lv_pmos  w=0.3u   l=0.13u  ng=1
xmdn  c_b  c    VSS  VSS  sg13_lv_nmos  w=0.15u  l=0.13u  ng=1

* Switch pair
* At 0.9 V in the slow corner Vtn + |Vtp| exceeds VDD, so mid-rail signals pass only by weak
* inversion of both devices. Narrow 1 um long devices still give about 0.3 MOhm there and keep
* the off-state leakage into a filter node near 0.1 pA at typical (about 15 pA at the fast corner).
* Wider devices lower the resistance but raise that leakage in proportion. The wells stay on the rails because a
* well switched to one side would forward bias the other side's junction whenever the switch is off.
xmn   a    c    b    VSS  sg13_lv_nmos  w=0.3u   l=1u     ng=1
xmp   a    c_b  b    VDD  sg13_lv_pmos  w=0.3u   l=1u     ng=1

.ends tgate
