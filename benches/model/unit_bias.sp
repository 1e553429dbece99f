* ==================================================================================================
* unit_bias.sp   Supply, bias and cmc for the unit decks
* ==================================================================================================
*
* cmc comes from a copy of the cmfb's output diode at its balance current, so every steering leg
* runs as in the filter. cmi is the input units' common mode, mid-supply as in the ac bench.

vdd   VDD 0 {vdd}
bib   IBIAS 0 i=10n*(temper+273.15)/300.15
xbias IBIAS vbt vbti vls vlsi vcm VDD 0 bias

xcmt  cmc IBIAS VDD VDD sg13_lv_pmos w=0.3u l=20u ng=1
xcmd  cmc cmc 0 0 sg13_lv_nmos w=0.75u l=50u ng=2

vcmi  cmi 0 {vdd/2}
