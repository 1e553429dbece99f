* junction.sp   10 Hz gain with the fingers' junction current taken three and ten times
* --------------------------------------------------------------------------------------------------
* The source and drain junctions of sg13_lv_pmos are PSP103's own, and every device carries its
* own copy of the model in the expanded netlist. The deck lists itself, finds every PMOS under an
* instance of gm_core or bias whose well is not on VDD (the input fingers, drawn or extracted, and
* the level-shift replicas with their junction clamp) and multiplies their junction saturation and
* recombination terms with altermod. The replicas are scaled too, because a model that misjudges
* the fingers' junctions misjudges theirs alike. A reset would reload the kit's values, so the
* factor rises in steps: 1, 3, 10. junction_unscaled counts the PMOS elsewhere whose well is on
* neither a supply nor its own source or drain. None is expected, and one found there is
* bulk-driven but left unscaled.
*
* Two lone 5u/40u fingers, gate and drain on the source, at 0.18 V and 0.24 V of forward bias, are
* scaled with the cores and show that the junction current follows the factor. The gain is read at
* 10 Hz from an ac run at an input common mode of VDD/2, as the ac bench reads it. A second pass
* scales the cores' fingers alone and prints gain_x3_fingers_db and gain_x10_fingers_db.
.include $ROOT/benches/lib/cells.sp
.include $ROOT/benches/lib/adc.sp
.include $ROOT/benches/lib/ctl_normal.sp
.include $ROOT/benches/lib/stimulus.sp
.include $ROOT/benches/lib/dut_track.sp

.include $ROOT/benches/lib/shunt.sp

* ---- single fingers ----------------------------------------------------------------------------
* The wells sit at 0 V, so that no node shunt adds to the current in their ammeters.
.subckt finger s w
xf    s s s w sg13_lv_pmos w=5u l=40u ng=1
.ends finger

vf18  fs18 0 0.18
vf24  fs24 0 0.24
vm18  fw18 0 0
vm24  fw24 0 0
xf18  fs18 fw18 finger
xf24  fs24 fw24 finger

.control
set width=20000
listing l > junction_logical.txt
listing e > junction_expanded.txt
shell python3 $ROOT/benches/measure.py wells junction_logical.txt junction_expanded.txt junction_scale --cell gm_core --cell bias --cell finger --supply vdd --supply vdda
if $shellstatus > 0
  echo Error: the junction scaling script was not written
  quit 1
end
shell python3 $ROOT/benches/measure.py wells junction_logical.txt junction_expanded.txt junction_fingers --cell gm_core --cell finger --supply vdd --supply vdda --label fingers_only
if $shellstatus > 0
  echo Error: the fingers' scaling script was not written
  quit 1
end

* ---- factors 1, 3 and 10 -------------------------------------------------------------------------
* Each factor appends one row. The values are carried between plots as variables.
set appendwrite
set previous = 1
foreach factor 1 3 10
  let step = $factor/$previous
  set junction_step = $&step
  set previous = $factor
  if $factor > 1
    junction_scale
  end
  op
  let current = i(vm18)
  set finger18 = $&current
  let current = i(vm24)
  set finger24 = $&current
  ac lin 1 10 10
  let gain = db(v(smpp)-v(smpn))
  let scale = $factor
  let finger18 = $finger18
  let finger24 = $finger24
  wrdata junction.txt scale gain finger18 finger24
end

* ---- the cores' fingers alone ---------------------------------------------------------------------
* The replicas then keep the kit's junctions, as if a model error struck the fingers only. These
* gains are printed beside the row's, which scales every bulk-driven device alike.
reset
set previous = 1
foreach factor 1 3 10
  let step = $factor/$previous
  set junction_step = $&step
  set previous = $factor
  if $factor > 1
    junction_fingers
  end
  op
  let current = i(vm18)
  set finger18 = $&current
  let current = i(vm24)
  set finger24 = $&current
  ac lin 1 10 10
  let gain = db(v(smpp)-v(smpn))
  let scale = $factor
  let finger18 = $finger18
  let finger24 = $finger24
  wrdata junction_fingers.txt scale gain finger18 finger24
end
.endc
.end
