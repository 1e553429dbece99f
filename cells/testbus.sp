* ==================================================================================================
* testbus.sp   Test bus switches from the filter nodes
* ==================================================================================================

.subckt testbus x1p x1n x2p x2n x3p x3n x4p x4n vcm busp busn c18 c19 c20 c21 c22
+ c24 c25 c26 c27 VDD VSS

* Node X1
xs1p  x1p  busp  c18  VDD  VSS  tgate
xs1n  x1n  busn  c18  VDD  VSS  tgate

* Node X2
xs2p  x2p  busp  c19  VDD  VSS  tgate
xs2n  x2n  busn  c19  VDD  VSS  tgate

* Node X3
xs3p  x3p  busp  c20  VDD  VSS  tgate
xs3n  x3n  busn  c20  VDD  VSS  tgate

* Node X4
xs4p  x4p  busp  c21  VDD  VSS  tgate
xs4n  x4n  busn  c21  VDD  VSS  tgate

* Common-mode reference
xszp  vcm  busp  c22  VDD  VSS  tgate
xszn  vcm  busn  c22  VDD  VSS  tgate

* Node parking
* In a unit state every node that is neither the unit's input nor its output rests on vcm. With
* all its units off such a node had no DC path, and the operating point of the test states failed.
xp1p  x1p  vcm  c24  VDD  VSS  tgate
xp1n  x1n  vcm  c24  VDD  VSS  tgate
xp2p  x2p  vcm  c25  VDD  VSS  tgate
xp2n  x2n  vcm  c25  VDD  VSS  tgate
xp3p  x3p  vcm  c26  VDD  VSS  tgate
xp3n  x3n  vcm  c26  VDD  VSS  tgate
xp4p  x4p  vcm  c27  VDD  VSS  tgate
xp4n  x4n  vcm  c27  VDD  VSS  tgate

* Estimated bus wiring
* cap_cmim to VSS stands in for 50 fF of routing on each bus line, an estimate until layout exists.
xcwp  busp  VSS  cap_cmim  w=5.77u  l=5.77u
xcwn  busn  VSS  cap_cmim  w=5.77u  l=5.77u

.ends testbus
