* ==================================================================================================
* vcm_ref.sp   Node common-mode reference from stacked self-cascodes
* ==================================================================================================
*
* Four self-cascode cells are stacked from VSS to vcm. In each cell the lower device (units in
* series) runs in triode below a one-unit diode, and the cell drops about U_T ln(1 + m S2/S1), where
* m is the number of cell currents the lower device carries (4, 3, 2, 1 from the bottom). The sum is
* a PTAT voltage near 0.39 V at the typical corner, which follows the loads' knee over temperature.
* Threshold cancels within a cell because every NMOS is the same 0.5u/8u unit, so the process
* spread stays near 10 mV. Each cell is fed a PTAT 5 nA copy of IBIAS, so there is no self-biased
* loop and no start-up circuit is needed. The NMOS bulks sit on VSS, which the weak-inversion
* difference does not see to first order.

.subckt vcm_ref ibias vcm VDD VSS

* ---- cell feeds ----------------------------------------------------------------------------
* Two reference-sized devices in series make each 5 nA, because a single narrow or long device
* drifted 25% against xref across process.
xf1a  f1   ibias VDD  VDD sg13_lv_pmos w=0.3u l=20u ng=1     ; 5 nA into cell 1
xf1b  g1   ibias f1   VDD sg13_lv_pmos w=0.3u l=20u ng=1
xf2a  f2   ibias VDD  VDD sg13_lv_pmos w=0.3u l=20u ng=1     ; 5 nA into cell 2
xf2b  g2   ibias f2   VDD sg13_lv_pmos w=0.3u l=20u ng=1
xf3a  f3   ibias VDD  VDD sg13_lv_pmos w=0.3u l=20u ng=1     ; 5 nA into cell 3
xf3b  g3   ibias f3   VDD sg13_lv_pmos w=0.3u l=20u ng=1
xf4a  f4   ibias VDD  VDD sg13_lv_pmos w=0.3u l=20u ng=1     ; 5 nA into cell 4
xf4b  g4   ibias f4   VDD sg13_lv_pmos w=0.3u l=20u ng=1

* ---- cell 1, 20 nA below ---------------------------------------------------------------------
* The diode keeps about 0.1 V of V_DS at ff 70 C with this density, enough to stay saturated. The
* sixth series unit lifts vcm by 11 mV, which centres it between the knee at 0 C and the tails'
* limit at 0.9 V and 70 C.
xa1a  n1a  g1    VSS  VSS sg13_lv_nmos w=0.5u l=8u ng=1
xa1b  n1b  g1    n1a  VSS sg13_lv_nmos w=0.5u l=8u ng=1
xa1c  n1c  g1    n1b  VSS sg13_lv_nmos w=0.5u l=8u ng=1
xa1d  n1d  g1    n1c  VSS sg13_lv_nmos w=0.5u l=8u ng=1
xa1e  n1e  g1    n1d  VSS sg13_lv_nmos w=0.5u l=8u ng=1
xa1f  v1   g1    n1e  VSS sg13_lv_nmos w=0.5u l=8u ng=1
xb1   g1   g1    v1   VSS sg13_lv_nmos w=0.5u l=8u ng=1

* ---- cell 2, 15 nA below ---------------------------------------------------------------------
xa2a  n2a  g2    v1   VSS sg13_lv_nmos w=0.5u l=8u ng=1
xa2b  n2b  g2    n2a  VSS sg13_lv_nmos w=0.5u l=8u ng=1
xa2c  n2c  g2    n2b  VSS sg13_lv_nmos w=0.5u l=8u ng=1
xa2d  n2d  g2    n2c  VSS sg13_lv_nmos w=0.5u l=8u ng=1
xa2e  v2   g2    n2d  VSS sg13_lv_nmos w=0.5u l=8u ng=1
xb2   g2   g2    v2   VSS sg13_lv_nmos w=0.5u l=8u ng=1

* ---- cell 3, 10 nA below ---------------------------------------------------------------------
xa3a  n3a  g3    v2   VSS sg13_lv_nmos w=0.5u l=8u ng=1
xa3b  n3b  g3    n3a  VSS sg13_lv_nmos w=0.5u l=8u ng=1
xa3c  n3c  g3    n3b  VSS sg13_lv_nmos w=0.5u l=8u ng=1
xa3d  n3d  g3    n3c  VSS sg13_lv_nmos w=0.5u l=8u ng=1
xa3e  v3   g3    n3d  VSS sg13_lv_nmos w=0.5u l=8u ng=1
xb3   g3   g3    v3   VSS sg13_lv_nmos w=0.5u l=8u ng=1

* ---- cell 4, 5 nA below ----------------------------------------------------------------------
xa4a  n4a  g4    v3   VSS sg13_lv_nmos w=0.5u l=8u ng=1
xa4b  n4b  g4    n4a  VSS sg13_lv_nmos w=0.5u l=8u ng=1
xa4c  n4c  g4    n4b  VSS sg13_lv_nmos w=0.5u l=8u ng=1
xa4d  n4d  g4    n4c  VSS sg13_lv_nmos w=0.5u l=8u ng=1
xa4e  vcm  g4    n4d  VSS sg13_lv_nmos w=0.5u l=8u ng=1
xb4   g4   g4    vcm  VSS sg13_lv_nmos w=0.5u l=8u ng=1

* ---- output capacitor ------------------------------------------------------------------------
* Both bus lines parked from 0.1 V dip vcm by about 24 mV with 1 pF, against 84 mV with 150 fF.
xcf   vcm  VSS   cap_cmim w=26u l=26u                      ; 1 pF against switching kicks

.ends vcm_ref
