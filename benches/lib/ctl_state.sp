* ==================================================================================================
* ctl_state.sp   Control lines decoded from a state index, for DC benches
* ==================================================================================================
*
* The parameter state holds the index: 0 normal, 1 Z, 2 U1a, 3 U1b, 4 U2 .. 11 U9. The decoding
* restates the sequencer's table so that stability can be swept state by state without the logic.
* It is a parameter, set by alterparam and reset, rather than a source, because ngspice's
* fallback operating point ramps every source and a ramped state index walked the control lines
* through every state on the way, which stopped it with "timestep too small".

.param on={vdd}
.param state=0

* unit enables U1a, U1b, U2..U9: on in normal, in Z and in their own state
bc0  ctl0  0 v=(state<1.5 || abs(state-2)<0.5)  ? on : 0
bc1  ctl1  0 v=(state<1.5 || abs(state-3)<0.5)  ? on : 0
bc2  ctl2  0 v=(state<1.5 || abs(state-4)<0.5)  ? on : 0
bc3  ctl3  0 v=(state<1.5 || abs(state-5)<0.5)  ? on : 0
bc4  ctl4  0 v=(state<1.5 || abs(state-6)<0.5)  ? on : 0
bc5  ctl5  0 v=(state<1.5 || abs(state-7)<0.5)  ? on : 0
bc6  ctl6  0 v=(state<1.5 || abs(state-8)<0.5)  ? on : 0
bc7  ctl7  0 v=(state<1.5 || abs(state-9)<0.5)  ? on : 0
bc8  ctl8  0 v=(state<1.5 || abs(state-10)<0.5) ? on : 0
bc9  ctl9  0 v=(state<1.5 || abs(state-11)<0.5) ? on : 0

* feedback of U1 (U1a and U1b), U3..U8
bc10 ctl10 0 v=(state>1.5 && state<3.5)  ? on : 0
bc11 ctl11 0 v=(abs(state-5)<0.5)  ? on : 0
bc12 ctl12 0 v=(abs(state-6)<0.5)  ? on : 0
bc13 ctl13 0 v=(abs(state-7)<0.5)  ? on : 0
bc14 ctl14 0 v=(abs(state-8)<0.5)  ? on : 0
bc15 ctl15 0 v=(abs(state-9)<0.5)  ? on : 0
bc16 ctl16 0 v=(abs(state-10)<0.5) ? on : 0

* input switch (open in U1a and U1b only), bus to X1..X4 and to vcm, buffer mux
bc17 ctl17 0 v=(state<1.5 || state>3.5) ? on : 0
bc18 ctl18 0 v=(state>1.5 && state<5.5)  ? on : 0
bc19 ctl19 0 v=(state>5.5 && state<7.5)  ? on : 0
bc20 ctl20 0 v=(state>7.5 && state<9.5)  ? on : 0
bc21 ctl21 0 v=(state>9.5)  ? on : 0
bc22 ctl22 0 v=(abs(state-1)<0.5) ? on : 0
bc23 ctl23 0 v=(state>0.5) ? on : 0

* parking of X1..X4 in the unit states where a node is neither input nor output
bc24 ctl24 0 v=(state>6.5) ? on : 0
bc25 ctl25 0 v=((state>1.5 && state<4.5) || state>8.5) ? on : 0
bc26 ctl26 0 v=((state>1.5 && state<6.5) || state>10.5) ? on : 0
bc27 ctl27 0 v=(state>1.5 && state<8.5) ? on : 0
