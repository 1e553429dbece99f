* cmfb_loop.sp   Phase margin of each node's CM loop, normal mode and every test state
* --------------------------------------------------------------------------------------------------
* Each loop is opened at its cmi port and measured by Middlebrook's double injection, a series
* voltage source vjN and a shunt current source ijN into cmoN. Voltage injection alone overstates T
* above 10 kHz, where the cmc gates load the diode at cmo more heavily than it can drive.
.include $ROOT/benches/lib/cells.sp
.include $ROOT/benches/lib/adc.sp
.include $ROOT/benches/lib/ctl_state.sp
.include $ROOT/benches/lib/stimulus.sp

.include $ROOT/benches/lib/shunt.sp

xdut  VDD 0 INP INN OUTP OUTN IBIAS
+ ctl0 ctl1 ctl2 ctl3 ctl4 ctl5 ctl6 ctl7 ctl8 ctl9 ctl10 ctl11 ctl12 ctl13 ctl14 ctl15 ctl16
+ ctl17 ctl18 ctl19 ctl20 ctl21 ctl22 ctl23 ctl24 ctl25 ctl26 ctl27
+ cmo1 cmo2 cmo3 cmo4 cmi1 cmi2 cmi3 cmi4 leawell_core

vj1   cmi1 cmo1 dc 0 ac 0
vj2   cmi2 cmo2 dc 0 ac 0
vj3   cmi3 cmo3 dc 0 ac 0
vj4   cmi4 cmo4 dc 0 ac 0
ij1   0 cmo1 dc 0 ac 0
ij2   0 cmo2 dc 0 ac 0
ij3   0 cmo3 dc 0 ac 0
ij4   0 cmo4 dc 0 ac 0

vclk  clk 0 {vdd}
vrst  rst 0 0
xadp  OUTP smpp clk rst VDDA 0 adc_model
xadn  OUTN smpn clk rst VDDA 0 adc_model

.control
* normal and Z: all four loops
foreach state 0 1
  alterparam state = $state
  reset
  op
  foreach k 1 2 3 4
    alter vj$k ac = 1
    ac dec 20 1 10meg
    let tv = -v(cmo$k)/v(cmi$k)
    set fname = loop_s{$state}_n{$k}_v.txt
    wrdata $fname tv
    alter vj$k ac = 0
    alter ij$k ac = 1
    ac dec 20 1 10meg
    let ix = -i(vj$k)
    set fname = loop_s{$state}_n{$k}_i.txt
    wrdata $fname ix
    alter ij$k ac = 0
  end
end

* unit states: the loop of the unit's output node alone
alterparam state = 2
reset
op
alter vj1 ac = 1
ac dec 20 1 10meg
let tv = -v(cmo1)/v(cmi1)
wrdata loop_s2_n1_v.txt tv
alter vj1 ac = 0
alter ij1 ac = 1
ac dec 20 1 10meg
let ix = -i(vj1)
wrdata loop_s2_n1_i.txt ix
alter ij1 ac = 0

alterparam state = 3
reset
op
alter vj1 ac = 1
ac dec 20 1 10meg
let tv = -v(cmo1)/v(cmi1)
wrdata loop_s3_n1_v.txt tv
alter vj1 ac = 0
alter ij1 ac = 1
ac dec 20 1 10meg
let ix = -i(vj1)
wrdata loop_s3_n1_i.txt ix
alter ij1 ac = 0

alterparam state = 4
reset
op
alter vj1 ac = 1
ac dec 20 1 10meg
let tv = -v(cmo1)/v(cmi1)
wrdata loop_s4_n1_v.txt tv
alter vj1 ac = 0
alter ij1 ac = 1
ac dec 20 1 10meg
let ix = -i(vj1)
wrdata loop_s4_n1_i.txt ix
alter ij1 ac = 0

alterparam state = 5
reset
op
alter vj1 ac = 1
ac dec 20 1 10meg
let tv = -v(cmo1)/v(cmi1)
wrdata loop_s5_n1_v.txt tv
alter vj1 ac = 0
alter ij1 ac = 1
ac dec 20 1 10meg
let ix = -i(vj1)
wrdata loop_s5_n1_i.txt ix
alter ij1 ac = 0

alterparam state = 6
reset
op
alter vj2 ac = 1
ac dec 20 1 10meg
let tv = -v(cmo2)/v(cmi2)
wrdata loop_s6_n2_v.txt tv
alter vj2 ac = 0
alter ij2 ac = 1
ac dec 20 1 10meg
let ix = -i(vj2)
wrdata loop_s6_n2_i.txt ix
alter ij2 ac = 0

alterparam state = 7
reset
op
alter vj2 ac = 1
ac dec 20 1 10meg
let tv = -v(cmo2)/v(cmi2)
wrdata loop_s7_n2_v.txt tv
alter vj2 ac = 0
alter ij2 ac = 1
ac dec 20 1 10meg
let ix = -i(vj2)
wrdata loop_s7_n2_i.txt ix
alter ij2 ac = 0

alterparam state = 8
reset
op
alter vj3 ac = 1
ac dec 20 1 10meg
let tv = -v(cmo3)/v(cmi3)
wrdata loop_s8_n3_v.txt tv
alter vj3 ac = 0
alter ij3 ac = 1
ac dec 20 1 10meg
let ix = -i(vj3)
wrdata loop_s8_n3_i.txt ix
alter ij3 ac = 0

alterparam state = 9
reset
op
alter vj3 ac = 1
ac dec 20 1 10meg
let tv = -v(cmo3)/v(cmi3)
wrdata loop_s9_n3_v.txt tv
alter vj3 ac = 0
alter ij3 ac = 1
ac dec 20 1 10meg
let ix = -i(vj3)
wrdata loop_s9_n3_i.txt ix
alter ij3 ac = 0

alterparam state = 10
reset
op
alter vj4 ac = 1
ac dec 20 1 10meg
let tv = -v(cmo4)/v(cmi4)
wrdata loop_s10_n4_v.txt tv
alter vj4 ac = 0
alter ij4 ac = 1
ac dec 20 1 10meg
let ix = -i(vj4)
wrdata loop_s10_n4_i.txt ix
alter ij4 ac = 0

alterparam state = 11
reset
op
alter vj4 ac = 1
ac dec 20 1 10meg
let tv = -v(cmo4)/v(cmi4)
wrdata loop_s11_n4_v.txt tv
alter vj4 ac = 0
alter ij4 ac = 1
ac dec 20 1 10meg
let ix = -i(vj4)
wrdata loop_s11_n4_i.txt ix
alter ij4 ac = 0

.endc
.end
