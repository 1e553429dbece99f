* ==================================================================================================
* ctl_normal.sp   Control lines held at the normal vector 0x00203FF
* ==================================================================================================

vc0  ctl0  0 {vdd}
vc1  ctl1  0 {vdd}
vc2  ctl2  0 {vdd}
vc3  ctl3  0 {vdd}
vc4  ctl4  0 {vdd}
vc5  ctl5  0 {vdd}
vc6  ctl6  0 {vdd}
vc7  ctl7  0 {vdd}
vc8  ctl8  0 {vdd}
vc9  ctl9  0 {vdd}
vc10 ctl10 0 0
vc11 ctl11 0 0
vc12 ctl12 0 0
vc13 ctl13 0 0
vc14 ctl14 0 0
vc15 ctl15 0 0
vc16 ctl16 0 0
vc17 ctl17 0 {vdd}
vc18 ctl18 0 0
vc19 ctl19 0 0
vc20 ctl20 0 0
vc21 ctl21 0 0
vc22 ctl22 0 0
vc23 ctl23 0 0
vc24 ctl24 0 0
vc25 ctl25 0 0
vc26 ctl26 0 0
vc27 ctl27 0 0
