* ==================================================================================================
* buffer.sp   Two-stage Miller unity-gain buffer for the ADC
* ==================================================================================================

* ---- Open-loop amplifier -------------------------------------------------------------------------

.subckt buffer_core inp inn out vbp VDD VSS

* Tail, two vbp units
xm5a  tail  vbp   VDD   VDD   sg13_lv_pmos  w=0.3u  l=20u  ng=1
xm5b  tail  vbp   VDD   VDD   sg13_lv_pmos  w=0.3u  l=20u  ng=1

* Input pair
* Wells sit on VDD, not on the tail. When the ADC's reset capacitor pulls the output down, the tail
* dips with it, and wells on the tail would carry the dip into X4 through the gate-to-well
* capacitance (39 mV of CM kick at tt), more than cmfb4 returns within a track at full swing. The
* body effect raises V_SG by 34 mV at the slow corner and 0.9 V, so each side is two 28u fingers,
* which leave 0.13 V across the tail at VCM + 75 mV there. A single 56u finger reads 60 mV more V_SG
* in the kit's model. The pair loads X4 with about 1.5 pF a side to VDD, and its 784 um^2 of gate
* keeps flicker noise low.
xm1   n1    inp   tail  VDD   sg13_lv_pmos  w=56u   l=14u  ng=2
xm2   nm    inn   tail  VDD   sg13_lv_pmos  w=56u   l=14u  ng=2

* Mirror load
* Long devices in moderate inversion, because their flicker noise dominates the buffer's at
* shorter lengths.
xm3   n1    nm    VSS   VSS   sg13_lv_nmos  w=1u    l=40u  ng=1
xm4   nm    nm    VSS   VSS   sg13_lv_nmos  w=1u    l=40u  ng=1

* Second stage
* Five vbp units against five mirror widths, so the stage matches the mirror's current density and
* adds little systematic offset.
xm6   out   n1    VSS   VSS   sg13_lv_nmos  w=5u    l=40u  ng=1
xm7a  out   vbp   VDD   VDD   sg13_lv_pmos  w=0.3u  l=20u  ng=1
xm7b  out   vbp   VDD   VDD   sg13_lv_pmos  w=0.3u  l=20u  ng=1
xm7c  out   vbp   VDD   VDD   sg13_lv_pmos  w=0.3u  l=20u  ng=1
xm7d  out   vbp   VDD   VDD   sg13_lv_pmos  w=0.3u  l=20u  ng=1
xm7e  out   vbp   VDD   VDD   sg13_lv_pmos  w=0.3u  l=20u  ng=1

* Miller capacitor and nulling resistor
* The output drives the 2 pF sampling capacitor and the inverting gate's 1.5 pF to its VDD well.
* 2.9 pF against the pair's 0.29 uS gives gm/C near 16 kHz, and the resistor (2.75 MOhm at typical)
* puts the left-half-plane zero under the output pole, which lifts the crossing to about 20 kHz.
* Near 4 MOhm the zero holds the unloaded gain flat at 0 dB up to the mirror's pole, and that
* margin falls by 30 degrees, so the resistor stays at 3.7 MOhm with wcs passives at 0 C.
xrz   n1    nz    VSS   rhigh         w=0.5u   l=850u
xcc   nz    out   cap_cmim      w=44u    l=44u

* Estimated parasitics
* The schematic has no wiring and the kit's MIM model no bottom plate, so small cap_cmim devices to
* VSS stand in for both. They are estimates: 20 fF of wiring on each node, and 10 aF/um^2 of the
* Miller capacitor's bottom plate on the output.
xcw1  tail  VSS   cap_cmim      w=3.65u  l=3.65u
xcw2  n1    VSS   cap_cmim      w=3.65u  l=3.65u
xcw3  nm    VSS   cap_cmim      w=3.65u  l=3.65u
xcw4  nz    VSS   cap_cmim      w=3.65u  l=3.65u
xcw5  out   VSS   cap_cmim      w=3.65u  l=3.65u
xcbp  out   VSS   cap_cmim      w=3.6u   l=3.6u

.ends buffer_core

* ---- Unity-gain buffer ---------------------------------------------------------------------------

.subckt buffer in out vbp VDD VSS
xcore  in  out  out  vbp  VDD  VSS  buffer_core
.ends buffer
