* ==================================================================================================
* gm_core.sp   Bulk-driven PMOS doublet, the drawn transconductor core
* ==================================================================================================
*
* Two sub-pairs with 5:1 and 1:5 finger ratios form a multi-tanh doublet. The ratio offsets the
* sub-pairs by about nUt/eta*ln(5), which flattens g_mb over +-150 mV. The ideal weak-inversion
* optimum is 4:1; the unit-level sweep put the measured HD3 minimum at 5:1 for eta near 0.23. Devices whose n-well is inp feed dn and those on inn feed dp, because a rising well
* lowers its device's current. Every input device sits in its own n-well.

.subckt gm_core inp inn s1 s2 dp dn g VDD VSS

* sub-pair 1 (tail s1)
xa1  dn g s1 inp sg13_lv_pmos w=25u l=40u ng=5    ; 5 fingers of 5u/40u, weak inversion, 1000 um^2 for flicker
xb1  dp g s1 inn sg13_lv_pmos w=5u  l=40u ng=1    ; 1 finger, sets the 5:1 doublet ratio

* sub-pair 2 (tail s2)
xa2  dn g s2 inp sg13_lv_pmos w=5u  l=40u ng=1    ; mirror image of sub-pair 1
xb2  dp g s2 inn sg13_lv_pmos w=25u l=40u ng=5

* end dummies
xdl  VDD VDD VDD VDD sg13_lv_pmos w=5u l=40u ng=1
xdr  VDD VDD VDD VDD sg13_lv_pmos w=5u l=40u ng=1

* n-well to substrate, outside the core
* The drawn wells hold 1747 um^2 and 520 um of edge on each of inp and inn. Magic's IHP rules give
* a well no capacitance, so the extracted core has only about 10 fF of wiring from each input to
* VSS. The junction must stay as an estimate in gm_unit: 0.37 pF a net at zero bias (0.31 pF at
* 0.35 V reverse) from the kit's NWell junction data, 70 aF/um^2 and 0.47 fF/um (ddnwpsub).

.ends gm_core
