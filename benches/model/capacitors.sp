* capacitors.sp   Value of each cap_cmim size of the filter cell at the corner
* --------------------------------------------------------------------------------------------------
* The capacitors are listed by the model bench, one 1 V ac source on each.
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
$CAPACITORS

.control
ac lin 1 250 250
wrdata capacitors.txt $CURRENTS
.endc
.end
