* ==================================================================================================
* stimulus.sp   Supply, PTAT reference and differential source for the benches
* ==================================================================================================
*
* vd is the differential input and vcmin its common mode. Each side reaches its pin through
* 10 kOhm, and the 0 V sources vip and vin read the pin currents.

vdd   VDD   0 {vdd}
vadc  VDDA  0 {vdd}
bib   IBIAS 0 i=10n*(temper+273.15)/300.15

vcmin cmin 0 {vdd/2}
vd    d    0 dc 0 ac 1
bsp   sp   0 v=v(cmin)+v(d)/2
bsn   sn   0 v=v(cmin)-v(d)/2
rsp   sp   pp 10k
rsn   sn   pn 10k
vip   pp   INP 0
vin   pn   INN 0
